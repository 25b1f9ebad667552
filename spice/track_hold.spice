* ==========================================================================
* track_hold.spice   transmission-gate track-and-hold, 8 pF MIM
* ==========================================================================
.subckt track_hold VDD VSS VIN TRACK HOLD

* ==========================================================================
* Track clock inverter
* ==========================================================================
* L=0.5 keeps the off pfet below a nanoampere at ff_hot
XM1  TRACKB TRACK  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XM2  TRACKB TRACK  VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26

* ==========================================================================
* Sampling switch
* ==========================================================================
* nfet carries the low end, min length for low charge
XM3  VIN    TRACK  HOLD VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
* The lvt pfet carries the top of the span at ss_cold. It is split in two,
* with the middle node pulled to VSS in hold, because a single device leaks
* 3 nA into HOLD at ff, 1.7 V, 70 C once VIN is driven up to VDD. The clamp
* turns on two gate delays after TRACKB so that it draws no charge from HOLD
* while the pfets are still on.
XM4A VIN    TRACKB MID  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16  as=1.16  pd=8.58 ps=8.58
XM4B MID    TRACKB HOLD VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16  as=1.16  pd=8.58 ps=8.58
XM5  MID    HOLDD  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42

* clamp delay
XM6  TDN    TRACKB VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XM7  TDN    TRACKB VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=1    ad=0.244 as=0.244 pd=2.26 ps=2.26
XM8  HOLDD  TDN    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XM9  HOLDD  TDN    VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=1    ad=0.244 as=0.244 pd=2.26 ps=2.26

* ==========================================================================
* Hold capacitor, bottom plate on HOLD
* ==========================================================================
XC1  VSS HOLD sky130_fd_pr__cap_mim_m3_1 w=31 l=32
XC2  VSS HOLD sky130_fd_pr__cap_mim_m3_1 w=31 l=32
XC3  VSS HOLD sky130_fd_pr__cap_mim_m3_1 w=31 l=32
XC4  VSS HOLD sky130_fd_pr__cap_mim_m3_1 w=31 l=32
.ends track_hold
