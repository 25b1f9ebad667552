* ==========================================================================
* ladder.spice   reference ladder with power-down switch
* ==========================================================================
.subckt ladder VREF VSS PD VHIGH VSPAN VLOW

* --------------------------------------------------------------------------
* Unit string, 50 kOhm units, 2 uA
* --------------------------------------------------------------------------
* VLOW's source resistance carries the ramp current, which moves with the
* corner. At 2 uA VLOW stays within 0.9 mV of the 5 uA ladder's at every
* corner, while at 1.25 uA it was 2.0 mV high at ss_cold.
XR1  VREF  n1    VSS  sky130_fd_pr__res_high_po_0p69 l=105.05  $ unit
XR2  n1    n2    VSS  sky130_fd_pr__res_high_po_0p69 l=105.05  $ unit
XR3  n2    VHIGH VSS  sky130_fd_pr__res_high_po_0p69 l=105.05  $ unit
XR4  VHIGH VSPAN VSS  sky130_fd_pr__res_high_po_0p69 l=105.05  $ unit
XR5  VSPAN n5    VSS  sky130_fd_pr__res_high_po_0p69 l=105.05  $ unit
XR6  n5    n6    VSS  sky130_fd_pr__res_high_po_0p69 l=105.05  $ unit
XR7  n6    n7    VSS  sky130_fd_pr__res_high_po_0p69 l=105.05  $ unit
XR8  n7    n8    VSS  sky130_fd_pr__res_high_po_0p69 l=105.05  $ unit
XR9  n8    n9    VSS  sky130_fd_pr__res_high_po_0p69 l=105.05  $ unit
XR10 n9    n10   VSS  sky130_fd_pr__res_high_po_0p69 l=105.05  $ unit
XR11 n10   VLOW  VSS  sky130_fd_pr__res_high_po_0p69 l=105.05  $ unit

* Bottom segment is shorter than a unit because the ramp current, about
* 190 nA at tt, returns through it as well. It also absorbs the switch
* resistance (about 440 Ohm) so that VLOW is 0.100 V at tt.
XR12 VLOW  bot   VSS  sky130_fd_pr__res_high_po_0p69 l=95.0    $ 45.3 kOhm

* --------------------------------------------------------------------------
* Power-down switch, driven from VREF
* --------------------------------------------------------------------------
XM1  bot   en    VSS  VSS  sky130_fd_pr__nfet_01v8     w=8    l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ Ron 440 Ohm, 1 % of segment
XM2  en    PD    VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42  $ low threshold, on from 1.2 V
XM3  en    PD    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, static logic
.ends ladder
