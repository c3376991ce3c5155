Comparator pre-node kick above vdd
* ---------------------------------------------------------------------------
* pre_kick.sp    peak of the pre nodes above vdd over a strobe cycle
* ---------------------------------------------------------------------------

* Gear integration with tight tolerances, as in cmp_offset
.option method=gear reltol=1e-4 trtol=1

.param vdiff = 0

* ---------------------------------------------------------------- supplies and inputs
Vdd   vdd   0    {vdd}
Vcm   cm    0    {vcm}
Rcm   cm    inp  100
* inn on a 1.1 pF node fed through 10 MOhm, as the DAC top node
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
save v(vdd) v(xcmp.pre_p) v(xcmp.pre_n)

* 300 mV either way drives the whole tail current into one load, as the first
* bits of a conversion do, and leaves the other pre node held by its load alone.
* The second strobe cycle is read, from its rise at 5 us to the next at 9 us.
let worst = -1
foreach input -300m 300m
  alterparam vdiff = $input
  reset
  tran 1n 9u
  let cycle = (time ge 5u)*(time lt 9u)
  let above = max(vecmax((v(xcmp.pre_p) - v(vdd))*cycle), vecmax((v(xcmp.pre_n) - v(vdd))*cycle))
  echo "input $input: pre nodes peak $&above V above vdd"
  let worst = max(worst, above)
  destroy all
end

let kick_mv = 1000*worst
echo "pre_above_vdd_mv = $&kick_mv"
quit 0
.endc
.end
