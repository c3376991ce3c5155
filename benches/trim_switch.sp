Comparator trim switch resistance against one trim unit
* ---------------------------------------------------------------------------
* trim_switch.sp    on-resistance of each trim pfet in units of one segment
* ---------------------------------------------------------------------------

* The load current flows through every closed switch and through every load
* segment, so the ratio of their voltages is the switch's on-resistance in
* trim units. Each closed switch adds this much to the load at every code and
* leaves the carry from code 7 to 8 short of one unit by the same amount.

.param pin4 = 0
.param pin3 = 0
.param pin2 = 0
.param pin1 = 0
.param pin0 = 0

* ---------------------------------------------------------------- supplies and inputs
Vdd   vdd   0    {vdd}
Vcm   cm    0    {vcm}
Rcm   cm    inp  100
Rinn  cm    inn  100

* ---------------------------------------------------------------- trim pins
Vtrim4   trim4  0  {pin4*vdd}
Vtrim3   trim3  0  {pin3*vdd}
Vtrim2   trim2  0  {pin2*vdd}
Vtrim1   trim1  0  {pin1*vdd}
Vtrim0   trim0  0  {pin0*vdd}

* ---------------------------------------------------------------- logic drive
* strobe held low: the preamplifier loads carry their share of the tail current
Ven      en_src  0       {vdd}
Ren      en_src  en_in   1k
Xbuf_en  en_in   0 0 vdd vdd cmp_en sky130_fd_sc_hd__buf_2
Vstrobe  st_src  0       0
Rstrobe  st_src  st_in   1k
Xbuf_st  st_in   0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- device under test
Xbias    cmp_en nbias vdd 0 bias
Xdecode  trim4 trim3 trim2 trim1 trim0
+        trim_p3 trim_p2 trim_p1 trim_p0 trim_n3 trim_n2 trim_n1 trim_n0 vdd 0 trim_decode
Xcmp     inp inn nbias strobe trim_p3 trim_p2 trim_p1 trim_p0
+        trim_n3 trim_n2 trim_n1 trim_n0 out vdd 0 comparator
Xload    out 0 0 vdd vdd out_buf sky130_fd_sc_hd__buf_2

.control
set noaskquit

* Codes 0, 8, 12 and 14 each way: at 0 every switch is closed at the top of the
* load, and the larger codes leave the lower switches closed under 8, 12 and 14
* inserted units, where their sources sit lowest below the n-well at vdd.
let worst = 0
foreach code 0 8 12 14 -8 -12 -14
  let magnitude = abs($code)
  let sign = $code lt 0
  let bit3 = floor(magnitude/8)
  let bit2 = floor(magnitude/4) - 2*floor(magnitude/8)
  let bit1 = floor(magnitude/2) - 2*floor(magnitude/4)
  let bit0 = magnitude - 2*floor(magnitude/2)
  alterparam pin4 = $&sign
  alterparam pin3 = $&bit3
  alterparam pin2 = $&bit2
  alterparam pin1 = $&bit1
  alterparam pin0 = $&bit0
  let selected_p = $code gt 0
  let selected_n = $code lt 0
  reset
  op

  foreach side p n
    * one segment of the load: the fixed run below the trim groups is 100 segments long
    let unit = (v(xcmp.group0_{$side}) - v(xcmp.pre_{$side}))/100
    * switch k spans the node above group k and the node below it
    let across3 = v(vdd) - v(xcmp.group3_{$side})
    let across2 = v(xcmp.group3_{$side}) - v(xcmp.group2_{$side})
    let across1 = v(xcmp.group2_{$side}) - v(xcmp.group1_{$side})
    let across0 = v(xcmp.group1_{$side}) - v(xcmp.group0_{$side})
    * a group is inserted on the side its code's sign selects
    let chosen = selected_{$side}
    let inserted = vector(4)
    let inserted[3] = chosen*bit3
    let inserted[2] = chosen*bit2
    let inserted[1] = chosen*bit1
    let inserted[0] = chosen*bit0
    foreach group 3 2 1 0
      if inserted[$group] eq 0
        let ratio = across{$group}/unit
        echo "code $code, switch $side$group: $&ratio unit"
        let worst = max(worst, ratio)
      end
    end
  end
  destroy all
end

echo "switch_unit_worst = $&worst"
quit 0
.endc
.end
