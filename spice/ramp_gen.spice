* ==========================================================================
* ramp_gen.spice   V-to-I ramp generator with charge-neutral reset
* ==========================================================================

.subckt ramp_gen VDD VSS PD IB VSPAN VLOW RST CLK RAMP OA FG

* power-down inverter
XMPI   pdb   PD    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNI   pdb   PD    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------
* op-amp bias, 0.5 uA units from the 1 uA on IB
* ------------------------------------------------------------------------
XMB1   IB    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; diode
XMB2   IB    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1   tail  IB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; tail 1 uA
XMT2   tail  IB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1   OA    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; second stage 1.0 uA
XMS2   OA    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC1   vc    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; cascode bias 0.5 uA

* ------------------------------------------------------------------------
* two-stage Miller op-amp, VSPAN on the non-inverting input
* ------------------------------------------------------------------------
XMI1   n1    S     tail  VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; weak inversion, low Vgs for the tail
XMI2   n2    VSPAN tail  VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML1   n1    n1    VDD   VDD  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML2   n2    n1    VDD   VDD  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1   OA    n2    vo    VDD  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 2x load unit, matches 1.0 uA sink
XMO2   OA    n2    vo    VDD  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH    vo    PD    VDD   VDD  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; output stage header, long L for leakage
XRZ    cz    n2    VSS  sky130_fd_pr__res_high_po_0p35 l=200          ; Miller zero against the S pole
XCC    cz    OA    sky130_fd_pr__cap_mim_m3_1 w=31 l=31              ; 1.94 pF Miller

* ------------------------------------------------------------------------
* follower and V-to-I resistor
* ------------------------------------------------------------------------
XMF    y     FG    S     VSS  sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; subthreshold, low gate for the op-amp
XRV1   S     rv1   VSS  sky130_fd_pr__res_high_po_0p35 l=60.67   ; 30 equal segments, 30 % of the current
XRV2   rv1   rv2    VSS  sky130_fd_pr__res_high_po_0p35 l=60.67
XRV3   rv2   rv3    VSS  sky130_fd_pr__res_high_po_0p35 l=60.67
XRV4   rv3   rv4    VSS  sky130_fd_pr__res_high_po_0p35 l=60.67
XRV5   rv4   rv5    VSS  sky130_fd_pr__res_high_po_0p35 l=60.67
XRV6   rv5   rv6    VSS  sky130_fd_pr__res_high_po_0p35 l=60.67
XRV7   rv6   rv7    VSS  sky130_fd_pr__res_high_po_0p35 l=60.67
XRV8   rv7   rv8    VSS  sky130_fd_pr__res_high_po_0p35 l=60.67
XRV9   rv8   rv9    VSS  sky130_fd_pr__res_high_po_0p35 l=60.67
XRV10  rv9   rv10   VSS  sky130_fd_pr__res_high_po_0p35 l=60.67
XRV11  rv10  rv11   VSS  sky130_fd_pr__res_high_po_0p35 l=60.67
XRV12  rv11  rv12   VSS  sky130_fd_pr__res_high_po_0p35 l=60.67
XRV13  rv12  rv13   VSS  sky130_fd_pr__res_high_po_0p35 l=60.67
XRV14  rv13  rv14   VSS  sky130_fd_pr__res_high_po_0p35 l=60.67
XRV15  rv14  rv15   VSS  sky130_fd_pr__res_high_po_0p35 l=60.67
XRV16  rv15  rv16   VSS  sky130_fd_pr__res_high_po_0p35 l=60.67
XRV17  rv16  rv17   VSS  sky130_fd_pr__res_high_po_0p35 l=60.67
XRV18  rv17  rv18   VSS  sky130_fd_pr__res_high_po_0p35 l=60.67
XRV19  rv18  rv19   VSS  sky130_fd_pr__res_high_po_0p35 l=60.67
XRV20  rv19  rv20   VSS  sky130_fd_pr__res_high_po_0p35 l=60.67
XRV21  rv20  rv21   VSS  sky130_fd_pr__res_high_po_0p35 l=60.67
XRV22  rv21  rv22   VSS  sky130_fd_pr__res_high_po_0p35 l=60.67
XRV23  rv22  rv23   VSS  sky130_fd_pr__res_high_po_0p35 l=60.67
XRV24  rv23  rv24   VSS  sky130_fd_pr__res_high_po_0p35 l=60.67
XRV25  rv24  rv25   VSS  sky130_fd_pr__res_high_po_0p35 l=60.67
XRV26  rv25  rv26   VSS  sky130_fd_pr__res_high_po_0p35 l=60.67
XRV27  rv26  rv27   VSS  sky130_fd_pr__res_high_po_0p35 l=60.67
XRV28  rv27  rv28   VSS  sky130_fd_pr__res_high_po_0p35 l=60.67
XRV29  rv28  rv29   VSS  sky130_fd_pr__res_high_po_0p35 l=60.67
XRV30  rv29  VSS   VSS  sky130_fd_pr__res_high_po_0p35 l=60.67
* Smoothing on S keeps the leg's charge steps near 10 mV. It adds the pole
* gm(follower)/C to the loop, which the Miller zero is placed against.
XMCS1  VSS   S     VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; MOS smoothing cap, 8 x 150 um2, about 10 pF
XMCS2  VSS   S     VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCS3  VSS   S     VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCS4  VSS   S     VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCS5  VSS   S     VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCS6  VSS   S     VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCS7  VSS   S     VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCS8  VSS   S     VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ------------------------------------------------------------------------
* switched-capacitor leg, 10 MHz, and its non-overlapping phases
* ------------------------------------------------------------------------
* Note that the phases are gated by PD before the first internal node, so
* power-down holds p1 low and p2 high whatever CLK does. The logic PMOS use
* L = 0.35 um because at L = 0.15 um one off device leaks about 18 nA at ff_hot.
XMG1   clkb  CLK   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; nand(CLK, pdb)
XMG2   clkb  pdb   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG3   clkb  CLK   gn1   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG4   gn1   pdb   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG5   clka  clkb  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; inverter, load is one NOR
XMG6   clka  clkb  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* cross-coupled NORs
XMG7   gp1   clkb  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; p1 = nor(clkb, p2d), rises in 1.7 ns
XMG8   p1    p2d   gp1   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG9   p1    clkb  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG10  p1    p2d   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG11  gp2   clka  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; p2 = nor(clka, p1d)
XMG12  p2    p1d   gp2   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG13  p2    clka  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG14  p2    p1d   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* delay chains, set the non-overlap gap
* Only the devices on the edges that end a gap are long: p1x rising through
* XMG15 and p1d falling through XMG18 let p2 rise. The others are short, so
* the chains switch a third of the gate area of four l = 2 um inverters.
XMG15  p1x   p1    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; 1.2 ns gap at ff_hot as drawn
XMG16  p1x   p1    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG17  p1d   p1x   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG18  p1d   p1x   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG19  p2x   p2    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG20  p2x   p2    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG21  p2d   p2x   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG22  p2d   p2x   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* leg switches and capacitor
XMW1   S     p1    top   VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; lvt for on-resistance at 0.8 V
XMW2   top   p2    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCS    top   VSS   sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8                ; about 127 fF, bottom plate on VSS

* ------------------------------------------------------------------------
* cascoded PMOS mirror 8:1
* ------------------------------------------------------------------------
XMPB   vc    vc    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; cascode gate, mirror Vds near 0.25 V
XMD1   xd    y     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 80 um2 unit for matching
XMD2   xd    y     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD3   xd    y     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD4   xd    y     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD5   xd    y     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD6   xd    y     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD7   xd    y     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD8   xd    y     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMK1   y     vc    xd    VDD  sky130_fd_pr__pfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; same W/L as the mirror, less gate load on vc
XMK2   y     vc    xd    VDD  sky130_fd_pr__pfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK3   y     vc    xd    VDD  sky130_fd_pr__pfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK4   y     vc    xd    VDD  sky130_fd_pr__pfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK5   y     vc    xd    VDD  sky130_fd_pr__pfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK6   y     vc    xd    VDD  sky130_fd_pr__pfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK7   y     vc    xd    VDD  sky130_fd_pr__pfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK8   y     vc    xd    VDD  sky130_fd_pr__pfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD9   xo    y     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; output unit
XMK9   RAMP  vc    xo    VDD  sky130_fd_pr__pfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------
* ramp capacitor and reset switch
* ------------------------------------------------------------------------
XCR1   RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR2   RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR3   RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR4   RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR5   RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR6   RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR7   RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR8   RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR9   RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR10  RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR11  RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR12  RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR13  RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR14  RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR15  RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR16  RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR17  RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR18  RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR19  RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR20  RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR21  RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR22  RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR23  RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR24  RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR25  RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* The switch must empty C_R after an overrange ramp within the controller's
* shortest reset window of 17 clocks. At w = 0.42 um the next start was
* 6.0 mV high at ss_cold, so the width is four times that.
XMR    RAMP  RST   VLOW  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=1 ad=0.487 as=0.487 pd=3.94 ps=3.94   ; long L for leakage
* The switch's channel charge kicks RAMP and VLOW together at release, and the
* ladder takes some 300 ns to recover. Half-size dummies on RSTB take it back.
XMRI1  rstb  RST   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; local RSTB, small skew
XMRI2  rstb  RST   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRD1  RAMP  rstb  RAMP  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; half the gate area of XMR
XMRD2  VLOW  rstb  VLOW  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; half the gate area of XMR

* ------------------------------------------------------------------------
* power-down clamps
* Note that n2 is clamped low, not high: the output stage is cut off by its
* header, and Cc then wakes near its working voltage instead of 2.4 V away.
* ------------------------------------------------------------------------
XMQ1   IB    PD    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMQ2   OA    PD    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMQ3   FG    PD    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMQ4   n1    pdb   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMQ5   n2    PD    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMQ6   y     pdb   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMQ7   vc    pdb   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* S is discharged too: left to R_VI alone it falls with the 10 pF smoothing
* capacitance over some 15 us, and the op-amp input on S carries current from
* the n1 pull-up through the tail to the n2 clamp until it does.
XMQ8   S     PD    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; long L for low off leakage; high_count at ff_hot unchanged with it

.ends ramp_gen
