ramp_supply: ramp generator supply current, reset held, clock running
* ==========================================================================
* ramp_supply.sp   ramp generator supply current with the clock running
* ==========================================================================

* ==========================================================================
* supplies and logic inputs
* ==========================================================================
VDD   vdd   0  {vdd}
VREF  vref  0  {vref}

* power-down released at 2 us, reset held
VPD   pd_src  0  PWL(0 {vdd} 2u {vdd} 2.0015u 0)
RPD   pd_src  pd_a  1k
XBPD  pd_a  0  0  vdd  vdd  pd  sky130_fd_sc_hd__buf_2

VRST  rst_src  0  {vdd}
RRST  rst_src  rst_a  1k
XBRST rst_a  0  0  vdd  vdd  rst  sky130_fd_sc_hd__buf_2

* 5 ns source edges, as in the ramp bench, squared by the kit buffer
VCLK  clk_src  0  PULSE(0 {vdd} 0 5n 5n 45n 100n)
RCLK  clk_src  clk_a  1k
XBCLK clk_a  0  0  vdd  vdd  clk  sky130_fd_sc_hd__buf_2

* ==========================================================================
* blocks, ramp generator supply sensed at its VDD pin
* ==========================================================================
XBIAS  vdd 0 pd ib_ramp ib_comp bias
XLAD   vref 0 pd vhigh vspan vlow ladder
VSENSE vdd vdd_dut 0
XDUT   vdd_dut 0 pd ib_ramp vspan vlow rst clk ramp loop loop ramp_gen
XCMP   vdd 0 pd ib_comp ramp vin cmp_out comparator
VIN    vin 0 0.5

.options klu

.control
save i(vsense) v(xdut.p1) v(xdut.p2)
tran 5n 16u 0 5n

* Both windows hold 40 whole clock periods. Their difference is printed as
* the drift, which shows whether the block had settled.
let early = 0
let late = 0
meas tran early avg i(vsense) from=8u to=12u
meas tran late avg i(vsense) from=12u to=16u
let ramp_supply_ua = late*1e6
let ramp_supply_drift_na = (late - early)*1e9
echo "ramp_supply_ua = $&ramp_supply_ua"
echo "ramp_supply_drift_na = $&ramp_supply_drift_na"

* The phases' edges take a fraction of a nanosecond, so their non-overlap is
* taken from a second run with a 50 ps step, which ends two clock periods
* after the power-down release. The gap is read at 0.3 V, below where either
* switch conducts, and overlap_v is the highest voltage that both phases
* reach at once.
tran 0.05n 2.4u 0 0.05n
let p2_fall = -1
let p1_rise = -1
let p1_fall = -1
let p2_rise = -1
meas tran p2_fall when v(xdut.p2)=0.3 fall=1 from=2.2u
meas tran p1_rise when v(xdut.p1)=0.3 rise=1 from=2.2u
meas tran p1_fall when v(xdut.p1)=0.3 fall=1 from=2.2u
meas tran p2_rise when v(xdut.p2)=0.3 rise=1 from=2.2u
let gap_rise_ns = (p1_rise - p2_fall)*1e9
let gap_fall_ns = (p2_rise - p1_fall)*1e9
echo "gap_rise_ns = $&gap_rise_ns"
echo "gap_fall_ns = $&gap_fall_ns"
let both = (v(xdut.p1) + v(xdut.p2) - abs(v(xdut.p1) - v(xdut.p2)))/2
let overlap_v = 0
meas tran overlap_v max both from=2.2u to=2.4u
echo "overlap_v = $&overlap_v"
.endc

.end
