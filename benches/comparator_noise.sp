comparator_noise: input noise at the trip point, 1 kHz to 10 MHz
* ==========================================================================
* comparator_noise.sp   comparator input noise at its trip point
* ==========================================================================

* ==========================================================================
* Supplies and bias block
* ==========================================================================
.param vcm = 0.5
.csparam vcm = {vcm}
Vdd  vdd 0 {vdd}
Vpd  pd  0 0
XBIAS vdd 0 pd ibr ib bias
XLR  ibr ibr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ==========================================================================
* Comparator and output load
* ==========================================================================
Vinn inn 0 {vcm}
Vinp inp 0 dc {vcm} ac 1
XDUT vdd 0 pd ib inp inn out comparator
XB   out 0 0 vdd vdd outb sky130_fd_sc_hd__buf_2
Cl   outb 0 5f

.control
save v(xdut.o1) v(xdut.a) v(inp)

* trip point: first-stage output equal to the mirror diode node
let lo = vcm - 0.03
let hi = vcm + 0.03
dc vinp $&lo $&hi 0.5m
let balance = v(xdut.o1) - v(xdut.a)
let coarse = -1
meas dc coarse find v(inp) when balance=0
if coarse < 0
  echo "comparator_noise: no balance within 30 mV"
  quit 1
end
let lo = coarse - 0.001
let hi = coarse + 0.001
dc vinp $&lo $&hi 10u
let balance = v(xdut.o1) - v(xdut.a)
let trip = -1
meas dc trip find v(inp) when balance=0
if trip < 0
  echo "comparator_noise: balance lost in the fine sweep"
  quit 1
end
let trip_mv = (trip - const.vcm)*1000
echo "trip_offset_mv = $&trip_mv"
alter vinp dc = $&trip

save all
noise v(xdut.o1) vinp dec 50 1k 10meg

* ngspice's own integral as a cross-check of the post step; the integral
* plot is current after the analysis, the spectrum precedes it
let noise_total_mv = inoise_total*1000
echo "noise_total_mv = $&noise_total_mv"
setplot previous
let density_nv = inoise_spectrum[0]*1e9
echo "density_1k_nv = $&density_nv"
wrdata noise.txt inoise_spectrum
.endc
.end
