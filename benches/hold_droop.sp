hold_droop: charge lost from the floating top and lsb nodes over one conversion
* ---------------------------------------------------------------------------
* hold_droop.sp    top and lsb node droop while code 127 is held
* ---------------------------------------------------------------------------

* Input at the centre of code 127, so that the top node ends near vcm while
* all three LSB-side plates sit at vref and lift lsb to its highest level
Vinput      vin_source  0      {127.5 * vref / 256}

* ---------------------------------------------------------------------------
* Logic drive
* ---------------------------------------------------------------------------
* Sampling ends at 62 us. Bit 3 (8 LSB on top) at 72 us and bit 0 (1 LSB on
* lsb) at 82 us weigh one unit's charge on each node. Code 127 follows at
* 92 us, and the droop is read over the eight cycles of a conversion (533 us)
* from 95 us.
Vsample_top_drive  sample_top_in  0  pwl(0 {vdd} 60u {vdd} 60.02u 0)
Vsample_drive      sample_in      0  pwl(0 {vdd} 62u {vdd} 62.02u 0)
Vd7_drive  d7_in  0  0
Vd6_drive  d6_in  0  pwl(0 0 92u 0 92.02u {vdd})
Vd5_drive  d5_in  0  pwl(0 0 92u 0 92.02u {vdd})
Vd4_drive  d4_in  0  pwl(0 0 92u 0 92.02u {vdd})
Vd3_drive  d3_in  0  pwl(0 0 72u 0 72.02u {vdd})
Vd2_drive  d2_in  0  pwl(0 0 92u 0 92.02u {vdd})
Vd1_drive  d1_in  0  pwl(0 0 92u 0 92.02u {vdd})
Vd0_drive  d0_in  0  pwl(0 0 82u 0 82.02u {vdd})

* ---------------------------------------------------------------------------
* Array and drivers
* ---------------------------------------------------------------------------
.include $ROOT/benches/array.inc

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------
.control
* Gear with tight tolerances, because a droop of 0.01 LSB is 35 uV on top.
option method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9
save v(top) v(lsb)
tran 200n 640u

* ---------------------------------------------------------------- one unit's charge on each node
meas tran top_code0  find v(top) at=71u
meas tran lsb_code0  find v(lsb) at=71u
meas tran top_code8  find v(top) at=81u
meas tran lsb_code8  find v(lsb) at=81u
meas tran top_code9  find v(top) at=91u
meas tran lsb_code9  find v(lsb) at=91u

* ---------------------------------------------------------------- code 127 over one conversion
meas tran top_start  find v(top) at=95u
meas tran lsb_start  find v(lsb) at=95u
meas tran top_end    find v(top) at=628.3u
meas tran lsb_end    find v(lsb) at=628.3u
meas tran lsb_node_peak_v max v(lsb) from=92u to=640u

* The nodes' voltage changes are split into the charges that each lost, by the
* responses to one unit's charge on top (bit 3) and on lsb (bit 0).
let top_by_top  = top_code8 - top_code0
let lsb_by_top  = lsb_code8 - lsb_code0
let top_by_lsb  = top_code9 - top_code8
let lsb_by_lsb  = lsb_code9 - lsb_code8
let top_drift   = top_end - top_start
let lsb_drift   = lsb_end - lsb_start
let determinant = top_by_top * lsb_by_lsb - top_by_lsb * lsb_by_top
let top_units   = (top_drift * lsb_by_lsb - top_by_lsb * lsb_drift) / determinant
let lsb_units   = (top_by_top * lsb_drift - top_drift * lsb_by_top) / determinant

* One unit on top is bit 3, 8 LSB. One unit on lsb is bit 0, 1 LSB.
let top_lsb   = abs(8 * top_units)
let lsb_lsb   = abs(lsb_units)
let droop_lsb = top_lsb + lsb_lsb
let top_drift_uv = 1e6 * top_drift
let lsb_drift_uv = 1e6 * lsb_drift

echo "top_drift_uv = $&top_drift_uv"
echo "lsb_drift_uv = $&lsb_drift_uv"
echo "top_lsb = $&top_lsb"
echo "lsb_lsb = $&lsb_lsb"
echo "droop_lsb = $&droop_lsb"
.endc

.end
