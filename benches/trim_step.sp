Comparator offset trim steps
* ---------------------------------------------------------------------------
* trim_step.sp    comparator trip at every trim code
* ---------------------------------------------------------------------------

* Gear integration with tight tolerances, as in cmp_offset. The default settings
* step across the regeneration and the decision then follows the integration error.
.option method=gear reltol=1e-4 trtol=1

.param ramp_from = 0
.param ramp_to   = 0
.param ramp_time = 100u
.param pin4 = 0
.param pin3 = 0
.param pin2 = 0
.param pin1 = 0
.param pin0 = 0

* ---------------------------------------------------------------- supplies and inputs
Vdd   vdd   0    {vdd}
Vcm   cm    0    {vcm}
Rcm   cm    inp  100
* inn ramps on a 1.1 pF node fed through 10 MOhm, so strobe kicks see a floating DAC top node
Vinn  dac   0    pwl(0 {vcm + ramp_from} {ramp_time} {vcm + ramp_to})
Rinn  dac   inn  10meg
Cinn  inn   0    1.1p

* ---------------------------------------------------------------- trim pins
Vtrim4   trim4_src  0      {pin4*vdd}
Rtrim4   trim4_src  trim4  1k
Vtrim3   trim3_src  0      {pin3*vdd}
Rtrim3   trim3_src  trim3  1k
Vtrim2   trim2_src  0      {pin2*vdd}
Rtrim2   trim2_src  trim2  1k
Vtrim1   trim1_src  0      {pin1*vdd}
Rtrim1   trim1_src  trim1  1k
Vtrim0   trim0_src  0      {pin0*vdd}
Rtrim0   trim0_src  trim0  1k

* ---------------------------------------------------------------- logic drive
Ven      en_src  0       {vdd}
Ren      en_src  en_in   1k
Xbuf_en  en_in   0 0 vdd vdd cmp_en sky130_fd_sc_hd__buf_2
Vstrobe  st_src  0       pulse(0 {vdd} 1u 20n 20n 1.98u 4u)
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

* ---------------------------------------------------------------- settings
* One ramp strobes every 4 us and reads v(inn) - v(inp) at each strobe edge and
* out before the next. The trip lies between the last strobe that keeps out high
* and the first that drops it. Each code starts from the trip expected from its
* neighbour and a fine ramp, and falls back to coarser ramps when it misses.
let period   = 4u
let first    = 1u
let coarse   = 1m
let medium   = 0.1m
let fine     = 0.02m
let attempts = 8

* codes in the order measured, the 32nd the sign pin with magnitude 0
let order = vector(32)
let index = 1
while index <= 15
  let order[index] = index
  let order[index + 15] = -index
  let index = index + 1
end
let order[0]  = 0
let order[31] = 0
let trip = vector(32)*0
let threshold = 0

* ---------------------------------------------------------------- codes
let index = 0
let last = 32
while index < last
  let code = order[index]
  let magnitude = abs(code)
  let pin_sign = code lt 0
  if index eq 31
    let pin_sign = 1
  end
  let bit3 = floor(magnitude/8)
  let bit2 = floor(magnitude/4) - 2*floor(magnitude/8)
  let bit1 = floor(magnitude/2) - 2*floor(magnitude/4)
  let bit0 = magnitude - 2*floor(magnitude/2)
  alterparam pin4 = $&pin_sign
  alterparam pin3 = $&bit3
  alterparam pin2 = $&bit2
  alterparam pin1 = $&bit1
  alterparam pin0 = $&bit0

  * start from the trips of the two codes before, or from a typical step
  let rate   = fine
  let half   = 3*fine
  let center = trip[0]
  if index eq 0
    let rate = coarse
    let half = 12*coarse
  end
  if index eq 1
    let center = trip[0] - 0.4m
    let half   = 8*fine
  end
  if index gt 1 and index lt 16
    let center = 2*trip[index - 1] - trip[index - 2]
  end
  if index eq 16
    let center = 2*trip[0] - trip[1]
  end
  if index eq 17
    let center = 2*trip[16] - trip[0]
  end
  if index gt 17 and index lt 31
    let center = 2*trip[index - 1] - trip[index - 2]
  end

  let found = 0
  let tries = 0
  while found eq 0
    if tries ge attempts
      echo "error: no trip found for code $&code"
      quit 1
    end
    let tries = tries + 1

    * one lead-in strobe below the window, then the window and two strobes of lag
    let strobes   = floor(2*half/rate + 0.5) + 4
    let from      = center - half - rate
    let to        = from + rate*strobes
    let duration  = period*strobes
    let stop_time = first + period*(strobes - 1) + 2u
    alterparam ramp_from = $&from
    alterparam ramp_to   = $&to
    alterparam ramp_time = $&duration
    reset
    * Steps of up to 500 ns between strobes. The strobe edges are breakpoints and
    * the error control still takes fine steps through each decision. Trips agree
    * with a 5 ns step to 2 uV.
    tran 5n $&stop_time 0 500n
    let threshold = v(vdd)[0]/2
    let input_diff = v(inn) - v(inp)

    * decisions and inputs at each strobe
    * Each reading takes the first time point at or after its instant, found as the
    * run length less the count of points from that instant on.
    let points  = length(time)
    let input   = vector(strobes)*0
    let decided = vector(strobes)*0
    let strobe_index = 0
    while strobe_index < strobes
      let at_edge  = first + period*strobe_index
      let at_read  = at_edge + 1.5u
      let edge_index = points - floor(0.5 + points*mean(time ge at_edge))
      let read_index = points - floor(0.5 + points*mean(time ge at_read))
      let input[strobe_index]   = input_diff[edge_index]
      let decided[strobe_index] = v(out)[read_index] gt threshold
      let strobe_index = strobe_index + 1
    end

    * first low decision after the lead-in
    let low_at = -1
    let strobe_index = strobes - 1
    while strobe_index ge 1
      if decided[strobe_index] eq 0
        let low_at = strobe_index
      end
      let strobe_index = strobe_index - 1
    end

    * window below the trip, above it, or around it
    let shift = 0
    if low_at eq -1
      let shift = 1
    end
    if low_at eq 1
      let shift = -1
    end
    if shift eq 0
      let low_input  = input[low_at]
      let high_input = input[low_at - 1]
      let estimate   = (low_input + high_input)/2
      if rate eq fine
        let trip[index] = estimate
        let found = 1
      else
        let center = estimate
        let half   = 0.7*rate
        let rate   = rate/10
        if rate lt medium
          let rate = fine
          let half = 3*fine
        end
      end
    else
      let center = center + shift*(2*half - rate)
      if tries ge 3
        let half = 2*half
      end
    end
    destroy all
  end
  * A first step of the wrong sign means the decode or the loads are crossed,
  * and the table of the other codes would only repeat it, so they are not run.
  if index eq 1 and trip[1] ge trip[0]
    let last = 2
  end
  let index = index + 1
end

if last eq 2
  let step = 1000*(trip[0] - trip[1])
  let value = 1000*trip[0]
  echo "offset_0_mv = $&value"
  let value = 1000*trip[1]
  echo "offset_p1_mv = $&value"
  echo "step_min_mv = $&step"
  echo "step_max_mv = $&step"
  echo "wrong_sign_steps = 1"
  echo "trim_step: code +1 raised the trip, so codes -15 to -1 and +2 to +15 were not run"
  quit 0
end

* ---------------------------------------------------------------- figures
* offsets in mV, in cmp_offset's convention
let offset = 1000*trip
let index = 1
while index <= 15
  let value = offset[index + 15]
  echo "offset_m{$&index}_mv = $&value"
  let index = index + 1
end
let value = offset[0]
echo "offset_0_mv = $&value"
let index = 1
while index <= 15
  let value = offset[index]
  echo "offset_p{$&index}_mv = $&value"
  let index = index + 1
end

* steps from -15 to +15, each positive when a higher code lowers the trip
let ladder = vector(31)
let index = 0
while index < 15
  let ladder[index] = offset[30 - index]
  let ladder[index + 16] = offset[index + 1]
  let index = index + 1
end
let ladder[15] = offset[0]
let steps = vector(30)
let index = 0
while index < 30
  let steps[index] = ladder[index] - ladder[index + 1]
  let index = index + 1
end
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let wrong = 0
let index = 0
while index < 30
  if steps[index] le 0
    let wrong = wrong + 1
  end
  let index = index + 1
end
let range_up   = offset[0] - offset[15]
let range_down = offset[30] - offset[0]
let minus_zero = offset[31] - offset[0]

echo "step_min_mv = $&step_min"
echo "step_max_mv = $&step_max"
echo "wrong_sign_steps = $&wrong"
echo "range_up_mv = $&range_up"
echo "range_down_mv = $&range_down"
echo "minus_zero_mv = $&minus_zero"
quit 0
.endc
.end
