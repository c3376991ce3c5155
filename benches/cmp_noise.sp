Comparator input-referred noise
* ---------------------------------------------------------------------------
* cmp_noise.sp    comparator input-referred noise estimate
* ---------------------------------------------------------------------------

* KLU gives wrong .noise results
.option sparse

* ---------------------------------------------------------------- supplies and inputs
Vdd   vdd   0    {vdd}
Vcm   cm    0    {vcm}
Rcm   cm    inp  100
Vinn  dac   0    dc {vcm} ac 1
Rinn  dac   inn  100

* ---------------------------------------------------------------- logic drive
* strobe held low, the preamplifier then sees the latch input devices as in precharge
Ven      en_src  0       {vdd}
Ren      en_src  en_in   1k
Xbuf_en  en_in   0 0 vdd vdd cmp_en sky130_fd_sc_hd__buf_2
Vstrobe  st_src  0       0
Rstrobe  st_src  st_in   1k
Xbuf_st  st_in   0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- device under test
Xbias  cmp_en nbias vdd 0 bias
* trim at code 0, every segment shorted
Xcmp   inp inn nbias strobe 0 0 0 0 0 0 0 0 out vdd 0 comparator
Xload  out 0 0 vdd vdd out_buf sky130_fd_sc_hd__buf_2

.control
set noaskquit

* preamplifier gain at 1 Hz
ac dec 1 1 1
let gain = abs(v(xcmp.pre_p) - v(xcmp.pre_n))
set gain_text = $&gain
op
let pre_cm = (v(xcmp.pre_p) + v(xcmp.pre_n))/2
set pre_cm_text = $&pre_cm

* preamplifier noise
* The output noise is integrated over the whole band and referred to the input by
* the DC gain, because the latch samples the preamplifier output with its full
* noise bandwidth. 1 Hz is about 1000 conversions, below which 1/f noise is a
* slow offset that a conversion cannot tell from mismatch.
noise v(xcmp.pre_p, xcmp.pre_n) Vinn dec 20 1 10g
setplot noise2
let preamp_in = onoise_total/$gain_text

* latch noise estimate
* The latch input pair integrates its own drain current noise on the drain nodes
* until they fall by one threshold, which refers sigma^2 = 2 kT gamma Vov/(C Vth)
* to the latch input. C is 7 fF per drain node from the junction areas and gate
* overlaps, gamma is 1, Vth is 0.45 V, and T is 358 K at every corner.
let boltzmann = 1.380649e-23
let latch_in  = sqrt(2*boltzmann*358*1*($pre_cm_text - 0.45)/(7f*0.45))

let total    = sqrt(preamp_in^2 + (latch_in/$gain_text)^2)
let noise_uv = 1e6*total
echo "noise_uv = $&noise_uv"
echo "preamp_gain = $gain_text"
quit 0
.endc
.end
