model_comparator: comparator offset and input noise for the model
* ==========================================================================
* comparator_params.sp   comparator offset and input noise at vheld
* ==========================================================================
* tools/model_params.py places the header and netlist includes and the
* parameter vheld after the title line.

* ==========================================================================
* Supplies and bias block
* ==========================================================================
.csparam vcm = {vheld}
Vdd  vdd 0 {vdd}
Vpd  pd  0 0
XBIAS vdd 0 pd ibr ib bias
XLR  ibr ibr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ==========================================================================
* Comparator and output load
* ==========================================================================
Vinn inn 0 {vheld}
Vinp inp 0 dc {vheld} ac 1
XDUT vdd 0 pd ib inp inn out comparator
XB   out 0 0 vdd vdd outb sky130_fd_sc_hd__buf_2
Cl   outb 0 5f

.control
set num_threads=1
save v(xdut.o1) v(xdut.a) v(inp)

* trip point: first-stage output equal to the mirror diode node
let lo = vcm - 0.03
let hi = vcm + 0.03
dc vinp $&lo $&hi 0.5m
let balance = v(xdut.o1) - v(xdut.a)
let coarse = -1
meas dc coarse find v(inp) when balance=0
if coarse < 0
  echo "comparator_params: no balance within 30 mV"
  quit 1
end
let lo = coarse - 0.001
let hi = coarse + 0.001
dc vinp $&lo $&hi 10u
let balance = v(xdut.o1) - v(xdut.a)
let trip = -1
meas dc trip find v(inp) when balance=0
if trip < 0
  echo "comparator_params: balance lost in the fine sweep"
  quit 1
end
let offset_v = trip - const.vcm
echo "offset_v = $&offset_v"
alter vinp dc = $&trip

* default sparse solver, because KLU breaks .noise
save all
noise v(xdut.o1) vinp dec 50 1k 10meg
setplot previous
wrdata comparator_noise.txt inoise_spectrum
.endc

.end
