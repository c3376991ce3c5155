Comparator input-referred offset
* ---------------------------------------------------------------------------
* cmp_offset.sp    comparator offset by binary search on inn
* ---------------------------------------------------------------------------

* Gear integration with tight tolerances is required. The default settings step
* across the regeneration and the decision then follows the integration error.
.option method=gear reltol=1e-4 trtol=1

.param vdiff = 0

* ---------------------------------------------------------------- supplies and inputs
Vdd   vdd   0    {vdd}
Vcm   cm    0    {vcm}
Rcm   cm    inp  100
* inn sits on a 1.1 pF node fed through 10 MOhm, so strobe kicks see a floating DAC top node
Vinn  dac   0    {vcm + vdiff}
Rinn  dac   inn  10meg
Cinn  inn   0    1.1p

* ---------------------------------------------------------------- logic drive
Ven      en_src  0       {vdd}
Ren      en_src  en_in   1k
Xbuf_en  en_in   0 0 vdd vdd cmp_en sky130_fd_sc_hd__buf_2
Vstrobe  st_src  0       pulse(0 {vdd} 1u 20n 20n 1.98u 4u)
Rstrobe  st_src  st_in   1k
Xbuf_st  st_in   0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- device under test
Xbias  cmp_en nbias vdd 0 bias
* trim at code 0, every segment shorted
Xcmp   inp inn nbias strobe 0 0 0 0 0 0 0 0 out vdd 0 comparator
Xload  out 0 0 vdd vdd out_buf sky130_fd_sc_hd__buf_2

.control
set noaskquit
let lo   = -20m
let hi   = 20m
let bits = 11

* bracket check
alterparam vdiff = $&lo
reset
tran 5n 6.5u
let result = v(out)[length(v(out)) - 1] - v(vdd)[0]/2
set out_lo = $&result
destroy all
alterparam vdiff = $&hi
reset
tran 5n 6.5u
let result = v(out)[length(v(out)) - 1] - v(vdd)[0]/2
set out_hi = $&result
destroy all
if $out_lo < 0 or $out_hi > 0
  echo "error: the trip point lies outside +-20 mV"
  quit 1
end

* binary search
* Each run strobes twice and reads out after the second decision, so the
* decision follows one with the same input, as between SAR bits.
let step = 0
while step < bits
  let mid = (lo + hi)/2
  alterparam vdiff = $&mid
  reset
  tran 5n 6.5u
  let result = v(out)[length(v(out)) - 1] - v(vdd)[0]/2
  set out_mid = $&result
  if step < bits - 1
    destroy all
  end
  if $out_mid > 0
    let lo = mid
  else
    let hi = mid
  end
  let step = step + 1
end

* decision time to set or reset, at the last search point within 0.02 mV of the trip
* Both signals stay high from their second rise to the end of the run, so each
* crossing index is the run length less the count of high points after 4.5 us.
let either  = v(xcmp.set) + v(xcmp.reset)
let half    = v(vdd)[0]/2
let points  = length(time)
let strobed = points - floor(0.5 + points*mean((time gt 4.5u)*(v(strobe) gt half)))
let decided = points - floor(0.5 + points*mean((time gt 4.5u)*(either gt half)))
let decision = 1e9*(time[decided] - time[strobed])
set decision_text = $&decision
destroy all

* offset, as v(inn) - v(inp) at the trip
let offset = 1000*(lo + hi)/2
set offset_text = $&offset

* preamplifier gain about the trip
let low_side = lo - 1m
alterparam vdiff = $&low_side
reset
op
let pre_low = v(xcmp.pre_p) - v(xcmp.pre_n)
let in_low  = v(inp) - v(inn)
set pre_low_text = $&pre_low
set in_low_text  = $&in_low
destroy all
let high_side = hi + 1m
alterparam vdiff = $&high_side
reset
op
let gain = (v(xcmp.pre_p) - v(xcmp.pre_n) - $pre_low_text)/(v(inp) - v(inn) - $in_low_text)

echo "offset_mv = $offset_text"
echo "preamp_gain = $&gain"
echo "decision_ns = $decision_text"
quit 0
.endc
.end
