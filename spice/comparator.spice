* ==========================================================================
* comparator.spice   folded-cascode two-stage ramp comparator
* ==========================================================================
.subckt comparator VDD VSS PD IB INP INN OUT

* ==========================================================================
* Power-down inverter
* ==========================================================================
XM1   PDB  PD   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XM2   PDB  PD   VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26

* ==========================================================================
* Bias input and pmos mirror
* ==========================================================================
* unit nfet W/L=1/12, strong inversion for low sink noise
* Three diode units, so every nfet unit below carries a third of IB.
XM3a  IB   IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.67 l=8    ad=0.194 as=0.194 pd=1.92 ps=1.92
XM3b  IB   IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.67 l=8    ad=0.194 as=0.194 pd=1.92 ps=1.92
XM3c  IB   IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.67 l=8    ad=0.194 as=0.194 pd=1.92 ps=1.92
XM4   VBP  IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.67 l=8    ad=0.194 as=0.194 pd=1.92 ps=1.92
* unit pfet, wide for tail headroom
XM5   VBP  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.6 ps=16.6

* ==========================================================================
* Cascode gate, 0.3 V above a cascode replica
* ==========================================================================
XM6   VCN  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.6 ps=16.6
* 1000 um at a third of IB puts the sink drains at 0.22 to 0.29 V over the corners
XR1   VCN  VCR  VSS       sky130_fd_pr__res_high_po_0p35 l=1000
* replica of the cascode, near its current
XM7   VCR  VCR  VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58 ps=4.58

* ==========================================================================
* Tail, 14 units, and input pair
* ==========================================================================
XM8a  TAIL VBP  VDD  VDD  sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.6 ps=16.6
XM8b  TAIL VBP  VDD  VDD  sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.6 ps=16.6
XM8c  TAIL VBP  VDD  VDD  sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.6 ps=16.6
XM8d  TAIL VBP  VDD  VDD  sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.6 ps=16.6
XM8e  TAIL VBP  VDD  VDD  sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.6 ps=16.6
XM8f  TAIL VBP  VDD  VDD  sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.6 ps=16.6
XM8g  TAIL VBP  VDD  VDD  sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.6 ps=16.6
XM8h  TAIL VBP  VDD  VDD  sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.6 ps=16.6
XM8i  TAIL VBP  VDD  VDD  sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.6 ps=16.6
XM8j  TAIL VBP  VDD  VDD  sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.6 ps=16.6
XM8k  TAIL VBP  VDD  VDD  sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.6 ps=16.6
XM8l  TAIL VBP  VDD  VDD  sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.6 ps=16.6
XM8m  TAIL VBP  VDD  VDD  sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.6 ps=16.6
XM8n  TAIL VBP  VDD  VDD  sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.6 ps=16.6
* Weak inversion for gm, 2.8 um2 each against kickback. The wells sit on
* VDD because the body effect lifts the tail and keeps the pair saturated
* with 0.1 V inputs at ff_hot.
XM9   F1   INP  TAIL VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 ad=2.32  as=2.32  pd=16.6 ps=16.6
XM10  F2   INN  TAIL VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 ad=2.32  as=2.32  pd=16.6 ps=16.6

* ==========================================================================
* Folding sinks, 9 units a side, and cascodes
* ==========================================================================
XM11a F1   IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.67 l=8    ad=0.194 as=0.194 pd=1.92 ps=1.92
XM11b F1   IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.67 l=8    ad=0.194 as=0.194 pd=1.92 ps=1.92
XM11c F1   IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.67 l=8    ad=0.194 as=0.194 pd=1.92 ps=1.92
XM11d F1   IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.67 l=8    ad=0.194 as=0.194 pd=1.92 ps=1.92
XM11e F1   IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.67 l=8    ad=0.194 as=0.194 pd=1.92 ps=1.92
XM11f F1   IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.67 l=8    ad=0.194 as=0.194 pd=1.92 ps=1.92
XM11g F1   IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.67 l=8    ad=0.194 as=0.194 pd=1.92 ps=1.92
XM11h F1   IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.67 l=8    ad=0.194 as=0.194 pd=1.92 ps=1.92
XM11i F1   IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.67 l=8    ad=0.194 as=0.194 pd=1.92 ps=1.92
XM12a F2   IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.67 l=8    ad=0.194 as=0.194 pd=1.92 ps=1.92
XM12b F2   IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.67 l=8    ad=0.194 as=0.194 pd=1.92 ps=1.92
XM12c F2   IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.67 l=8    ad=0.194 as=0.194 pd=1.92 ps=1.92
XM12d F2   IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.67 l=8    ad=0.194 as=0.194 pd=1.92 ps=1.92
XM12e F2   IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.67 l=8    ad=0.194 as=0.194 pd=1.92 ps=1.92
XM12f F2   IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.67 l=8    ad=0.194 as=0.194 pd=1.92 ps=1.92
XM12g F2   IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.67 l=8    ad=0.194 as=0.194 pd=1.92 ps=1.92
XM12h F2   IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.67 l=8    ad=0.194 as=0.194 pd=1.92 ps=1.92
XM12i F2   IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.67 l=8    ad=0.194 as=0.194 pd=1.92 ps=1.92
* short cascodes for a fast folding node
XM13  A    VCN  F1   VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58 ps=4.58
XM14  O1   VCN  F2   VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58 ps=4.58

* ==========================================================================
* Mirror load
* ==========================================================================
* long for output resistance
XM15  A    A    VDD  VDD  sky130_fd_pr__pfet_01v8     w=2    l=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XM16  O1   A    VDD  VDD  sky130_fd_pr__pfet_01v8     w=2    l=2    ad=0.58  as=0.58  pd=4.58 ps=4.58

* ==========================================================================
* Gain stage and output inverter
* ==========================================================================
* Minimum width, because its gate is most of O1's load and sets the trip
* delay. It only has to beat the four sink units below, 4/3 of IB in all.
XM17  O2   O1   VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
* four units, because a slow fall of O2 narrows the first code
XM18a O2   IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.67 l=8    ad=0.194 as=0.194 pd=1.92 ps=1.92
XM18b O2   IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.67 l=8    ad=0.194 as=0.194 pd=1.92 ps=1.92
XM18c O2   IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.67 l=8    ad=0.194 as=0.194 pd=1.92 ps=1.92
XM18d O2   IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.67 l=8    ad=0.194 as=0.194 pd=1.92 ps=1.92
* L=0.5 for low leakage with OUT held low
XM19  OUT  O2   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XM20  OUT  O2   VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26

* ==========================================================================
* Power-down clamps
* ==========================================================================
* Mirror gates go to the rail that turns them off. TAIL goes low so the
* pair stays off, and O2 goes high so OUT is held low.
XM21  IB   PD   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XM22  VCN  PD   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XM23  TAIL PD   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XM24  F1   PD   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XM25  F2   PD   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XM26  VBP  PDB  VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XM27  A    PDB  VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XM28  O1   PDB  VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XM29  O2   PDB  VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends comparator
