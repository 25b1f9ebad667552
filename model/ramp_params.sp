model_ramp: wake-up, ramp, hold and comparator trip for the model
* ==========================================================================
* ramp_params.sp   model parameters from one ramp transient
* ==========================================================================
* tools/model_params.py places the header and netlist includes and the
* parameters vheld and stop_time after the title line.
.csparam stop_s = {stop_time}

* ==========================================================================
* Supplies and logic inputs
* ==========================================================================
VDD   vdd   0  {vdd}
VREF  vref  0  {vref}

* power-down released at 1 us
VPD   pd_src  0  PWL(0 {vdd} 1u {vdd} 1.0015u 0)
RPD   pd_src  pd_a  1k
XBPD  pd_a  0  0  vdd  vdd  pd  sky130_fd_sc_hd__buf_2

* Hold and ramp release together at 14 us, on a rising clock edge, as the
* controller does. The ramp current has settled by then at every corner, and
* the last 2 us before the release serve as its final value.
VRST  rst_src  0  PWL(0 {vdd} 14u {vdd} 14.0015u 0)
RRST  rst_src  rst_a  1k
XBRST rst_a  0  0  vdd  vdd  rst  sky130_fd_sc_hd__buf_2
VTRK  trk_src  0  PWL(0 {vdd} 14u {vdd} 14.0015u 0)
RTRK  trk_src  trk_a  1k
XBTRK trk_a  0  0  vdd  vdd  trk  sky130_fd_sc_hd__buf_2

* 5 ns source edges, as in the ramp bench, squared by the kit buffer
VCLK  clk_src  0  PULSE(0 {vdd} 0 5n 5n 45n 100n)
RCLK  clk_src  clk_a  1k
XBCLK clk_a  0  0  vdd  vdd  clk  sky130_fd_sc_hd__buf_2

VIN   vin_src  0  {vheld}
RIN   vin_src  vin  1k

* ==========================================================================
* Blocks as in the top level, ramp current sensed at the VLOW pin
* ==========================================================================
XBIAS  vdd 0 pd ib_ramp ib_comp bias
XLAD   vref 0 pd vhigh vspan vlow ladder
VSENSE vlow_dut vlow 0
XRAMP  vdd 0 pd ib_ramp vspan vlow_dut rst clk ramp loop loop ramp_gen
XTH    vdd 0 vin trk hold track_hold
XCMP   vdd 0 pd ib_comp ramp hold cmp comparator
XBCMP  cmp 0 0 vdd vdd cmp_b sky130_fd_sc_hd__buf_2

* top-level wire loads
CWRAMP  ramp     0 25f
CWHOLD  hold     0 20f
CWVLOW  vlow     0 30f
CWVSPAN vspan    0 15f
CWIBR   ib_ramp  0 15f
CWIBC   ib_comp  0 15f
CWRST   rst      0 20f
CWTRK   trk      0 20f
CWCLK   clk      0 20f

.control
set num_threads=1
save v(ramp) v(rst) v(vlow) v(hold) v(vin) v(trk) v(cmp_b) v(pd) i(vsense)

* tolerances of the ramp bench
option trtol=15 klu
* Every figure is read below 0.9 V, so the run ends just past it. RAMP sits
* higher in power-down, so the stop waits for the reset's release.
stop when v(ramp) > 0.905 when v(rst) < 0.9
tran 20n $&stop_s 0 100n
wrdata ramp_params.txt v(ramp) v(rst) v(vlow) v(hold) v(vin) v(trk) v(cmp_b) v(pd) i(vsense)
.endc

.end
