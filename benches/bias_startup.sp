* bias_startup: bias current after a supply ramp
* ==========================================================================
* bias_startup.sp   bias start-up on a supply ramp
* ==========================================================================

* supply ramp, power-down released
vdd  vdd 0 pwl(0 0 2u {vdd})
vpd  pdin 0 0
rpd  pdin pd 1k

xdut vdd 0 pd ibr ibc bias

* receiving-block inputs
vmr  ibr dr 0
vmc  ibc dc 0
xlr  dr dr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlc  dc dc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save i(vmr) i(vmc)
* Gear integration, because with trapezoidal steps the branch current of a
* source keeps drifting for tens of us after every node has settled.
option method=gear
tran 10n 40u

* final currents
meas tran ib_ramp find i(vmr) at=40u
meas tran ib_comp find i(vmc) at=40u
let ib_ramp_ua = ib_ramp * 1e6
let ib_comp_ua = ib_comp * 1e6
echo "ib_ramp_ua = $&ib_ramp_ua"
echo "ib_comp_ua = $&ib_comp_ua"

* entry into the 1 % band
* A bias that has not started by the end of the run reports the run's
* length, which is a lower bound on its start-up time.
if ib_ramp > 0.1e-6
  let band = abs(i(vmr) / ib_ramp - 1)
  meas tran t_in when band=0.01 cross=last
  let start_us = t_in * 1e6
else
  let start_us = 40
end
echo "start_us = $&start_us"
.endc
.end
