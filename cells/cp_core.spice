* ------------------------------------------------------------
* cp_core.spice    cascoded NMOS charge pump with trim and reset
* ------------------------------------------------------------

.subckt cp_core IREF THERM7 THERM6 THERM5 THERM4 THERM3 THERM2 THERM1 TEST UP RSTTOP TOP VRST VREFDAC VDD VSS

* ------------------------------------------------------------
* Reference diode and trim legs
* ------------------------------------------------------------

* The IREF pin is the unit gate line. The thermometer lines from the logic
* set the diode width to W(100) x 1.057^(code-4) from a base leg and seven
* legs, THERM<j> high for a TRIM code of j or more. Each leg is switched in
* its drain, so its gate stays on IREF and the gate line sees no step when
* the code changes. Leg lengths were trimmed in simulation at tt for equal
* 5.7% steps. The whole diode was then made 4.5% wider, which centres t_LSB
* between the fastest and the slowest crossed corners.

* base leg, 0.80 x W(100), L as the unit source devices
XDIO     IREF      IREF      VSS       VSS  sky130_fd_pr__nfet_01v8  w=3.004  l=1.5    ad=0.871 as=0.871 pd=6.59 ps=6.59
* leg 1, 4.57% of W(100), narrow devices drawn long
XLEG1    leg1      IREF      VSS       VSS  sky130_fd_pr__nfet_01v8  w=1.218  l=11.296 ad=0.353 as=0.353 pd=3.02 ps=3.02
* drain switch, carries about 1 uA
XLSW1    IREF      THERM1    leg1      VSS  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.12 as=0.12 pd=1.42 ps=1.42
* leg 2, 4.83% of W(100), narrow devices drawn long
XLEG2    leg2      IREF      VSS       VSS  sky130_fd_pr__nfet_01v8  w=1.218  l=10.777 ad=0.353 as=0.353 pd=3.02 ps=3.02
* drain switch, carries about 1 uA
XLSW2    IREF      THERM2    leg2      VSS  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.12 as=0.12 pd=1.42 ps=1.42
* leg 3, 5.10% of W(100), narrow devices drawn long
XLEG3    leg3      IREF      VSS       VSS  sky130_fd_pr__nfet_01v8  w=1.218  l=10.277 ad=0.353 as=0.353 pd=3.02 ps=3.02
* drain switch, carries about 1 uA
XLSW3    IREF      THERM3    leg3      VSS  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.12 as=0.12 pd=1.42 ps=1.42
* leg 4, 5.39% of W(100), narrow devices drawn long
XLEG4    leg4      IREF      VSS       VSS  sky130_fd_pr__nfet_01v8  w=1.218  l=9.801  ad=0.353 as=0.353 pd=3.02 ps=3.02
* drain switch, carries about 1 uA
XLSW4    IREF      THERM4    leg4      VSS  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.12 as=0.12 pd=1.42 ps=1.42
* leg 5, 5.70% of W(100), narrow devices drawn long
XLEG5    leg5      IREF      VSS       VSS  sky130_fd_pr__nfet_01v8  w=1.218  l=9.335  ad=0.353 as=0.353 pd=3.02 ps=3.02
* drain switch, carries about 1 uA
XLSW5    IREF      THERM5    leg5      VSS  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.12 as=0.12 pd=1.42 ps=1.42
* leg 6, 6.02% of W(100), narrow devices drawn long
XLEG6    leg6      IREF      VSS       VSS  sky130_fd_pr__nfet_01v8  w=1.218  l=8.903  ad=0.353 as=0.353 pd=3.02 ps=3.02
* drain switch, carries about 1 uA
XLSW6    IREF      THERM6    leg6      VSS  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.12 as=0.12 pd=1.42 ps=1.42
* leg 7, 6.37% of W(100), narrow devices drawn long
XLEG7    leg7      IREF      VSS       VSS  sky130_fd_pr__nfet_01v8  w=1.218  l=8.490  ad=0.353 as=0.353 pd=3.02 ps=3.02
* drain switch, carries about 1 uA
XLSW7    IREF      THERM7    leg7      VSS  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------

* The cascode sources run at NX during a pulse, about 0.39 V at every corner,
* because NX is a ratio of two poly resistors off VREFDAC and XBC matches a
* unit cascode in current density and source level. A cascode bias from a
* long diode moved that level by 0.1 V over temperature, and with it the
* charge that each UP edge shares between TOP and the unit nodes.

* 20 uA at TRIM 100, L as the diode
XBM      PB        IREF      VSS       VSS  sky130_fd_pr__nfet_01v8  w=3.74   l=1.5    ad=1.085 as=1.085 pd=8.06 ps=8.06
* PMOS diode, long L for mirror accuracy
XBP      PB        PB        VDD       VDD  sky130_fd_pr__pfet_01v8  w=4      l=1      ad=1.16 as=1.16 pd=8.58 ps=8.58
* quarter copy of XBP, 5 uA into the replica
XBQ      NC        PB        VDD       VDD  sky130_fd_pr__pfet_01v8  w=1      l=1      ad=0.29 as=0.29 pd=2.58 ps=2.58
* replica cascode, 5 uA in 0.44 um as 57 uA in 5 um
XBC      NC        NC        NX        VSS  sky130_fd_pr__nfet_01v8  w=0.44   l=0.3    ad=0.128 as=0.128 pd=1.46 ps=1.46
* divider of 16.4 and 5.6 kohm, NX 0.37 V of ratio plus 21 mV of replica current
XRX      NX        VSS       VSS  sky130_fd_pr__res_high_po_0p35 l=16.6
XRY      VREFDAC   NX        VSS  sky130_fd_pr__res_high_po_0p35 l=5.0

* ------------------------------------------------------------
* TEST steering
* ------------------------------------------------------------

* Units 2 to 16 each have a TOP cascode on NCT and a dump cascode on NCD.
* TEST picks which line carries NC while the other is held at VSS, so the
* capacitance on TOP is the same in both modes.

* TEST buffers, minimum size
XITBP    test_b    TEST      VDD       VDD  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15   ad=0.12 as=0.12 pd=1.42 ps=1.42
XITBN    test_b    TEST      VSS       VSS  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.12 as=0.12 pd=1.42 ps=1.42
XITPP    test_p    test_b    VDD       VDD  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15   ad=0.12 as=0.12 pd=1.42 ps=1.42
XITPN    test_p    test_b    VSS       VSS  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.12 as=0.12 pd=1.42 ps=1.42
* pass gates 1 um to refill NCT and NCD after each pulse, pull-downs minimum
XNTN     NCT       test_b    NC        VSS  sky130_fd_pr__nfet_01v8  w=1      l=0.15   ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTP     NCT       test_p    NC        VDD  sky130_fd_pr__pfet_01v8  w=1      l=0.15   ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTG     NCT       test_p    VSS       VSS  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.12 as=0.12 pd=1.42 ps=1.42
XNDN     NCD       test_p    NC        VSS  sky130_fd_pr__nfet_01v8  w=1      l=0.15   ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDP     NCD       test_b    NC        VDD  sky130_fd_pr__pfet_01v8  w=1      l=0.15   ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDG     NCD       test_b    VSS       VSS  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------
* Unit cells
* ------------------------------------------------------------

* Every unit switches from UP in both modes. A source device leaves triode
* when its switch closes and returns gate charge to IREF, and that kick must
* be common to both modes to keep 16 x test gain equal to normal gain.

* While UP is low a PMOS parks each cascode source at VRST. The cascodes are
* then cut off, so the node can no longer creep up through them in weak
* inversion and pull TOP down for tens of ns after a pulse. On the rising UP
* edge the parked charge refills the collapsed drain node below the switch,
* which TOP would otherwise supply, and with the sources running at NX the
* two charges balance to within a few ps of pulse width at every corner. The
* PMOS turns off before the UP switch turns on and back on after it opens, so
* VRST never feeds the source device directly.

* unit 1, always on TOP, its dump cascode held off
* source device, W x L of 15 um2 for about 0.6% current sigma
XSRC01   drain1    IREF      VSS       VSS  sky130_fd_pr__nfet_01v8  w=10     l=1.5    ad=2.9 as=2.9 pd=20.58 ps=20.58
* UP switch under the cascode, 20 mV drop at 57 uA
XSW01    drain1    UP        cas1      VSS  sky130_fd_pr__nfet_01v8  w=3      l=0.15   ad=0.87 as=0.87 pd=6.58 ps=6.58
* TOP cascode, short L keeps its gate charge small
XCT01    TOP       NC        cas1      VSS  sky130_fd_pr__nfet_01v8  w=5      l=0.3    ad=1.45 as=1.45 pd=10.58 ps=10.58
* dump cascode, copy of the TOP cascode
XCD01    VDD       VSS       cas1      VSS  sky130_fd_pr__nfet_01v8  w=5      l=0.3    ad=1.45 as=1.45 pd=10.58 ps=10.58
* hold switch, 1 um, recharges the cascode source within 1 ns at ss_cold
XHD01    cas1      UP        VRST      VDD  sky130_fd_pr__pfet_01v8  w=1      l=0.15   ad=0.29 as=0.29 pd=2.58 ps=2.58
* units 2 to 16 repeat unit 1, sizes and reasons alike, with the cascodes on NCT and NCD

* unit 2
XSRC02   drain2    IREF      VSS       VSS  sky130_fd_pr__nfet_01v8  w=10     l=1.5    ad=2.9 as=2.9 pd=20.58 ps=20.58
XSW02    drain2    UP        cas2      VSS  sky130_fd_pr__nfet_01v8  w=3      l=0.15   ad=0.87 as=0.87 pd=6.58 ps=6.58
XCT02    TOP       NCT       cas2      VSS  sky130_fd_pr__nfet_01v8  w=5      l=0.3    ad=1.45 as=1.45 pd=10.58 ps=10.58
XCD02    VDD       NCD       cas2      VSS  sky130_fd_pr__nfet_01v8  w=5      l=0.3    ad=1.45 as=1.45 pd=10.58 ps=10.58
XHD02    cas2      UP        VRST      VDD  sky130_fd_pr__pfet_01v8  w=1      l=0.15   ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit 3
XSRC03   drain3    IREF      VSS       VSS  sky130_fd_pr__nfet_01v8  w=10     l=1.5    ad=2.9 as=2.9 pd=20.58 ps=20.58
XSW03    drain3    UP        cas3      VSS  sky130_fd_pr__nfet_01v8  w=3      l=0.15   ad=0.87 as=0.87 pd=6.58 ps=6.58
XCT03    TOP       NCT       cas3      VSS  sky130_fd_pr__nfet_01v8  w=5      l=0.3    ad=1.45 as=1.45 pd=10.58 ps=10.58
XCD03    VDD       NCD       cas3      VSS  sky130_fd_pr__nfet_01v8  w=5      l=0.3    ad=1.45 as=1.45 pd=10.58 ps=10.58
XHD03    cas3      UP        VRST      VDD  sky130_fd_pr__pfet_01v8  w=1      l=0.15   ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit 4
XSRC04   drain4    IREF      VSS       VSS  sky130_fd_pr__nfet_01v8  w=10     l=1.5    ad=2.9 as=2.9 pd=20.58 ps=20.58
XSW04    drain4    UP        cas4      VSS  sky130_fd_pr__nfet_01v8  w=3      l=0.15   ad=0.87 as=0.87 pd=6.58 ps=6.58
XCT04    TOP       NCT       cas4      VSS  sky130_fd_pr__nfet_01v8  w=5      l=0.3    ad=1.45 as=1.45 pd=10.58 ps=10.58
XCD04    VDD       NCD       cas4      VSS  sky130_fd_pr__nfet_01v8  w=5      l=0.3    ad=1.45 as=1.45 pd=10.58 ps=10.58
XHD04    cas4      UP        VRST      VDD  sky130_fd_pr__pfet_01v8  w=1      l=0.15   ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit 5
XSRC05   drain5    IREF      VSS       VSS  sky130_fd_pr__nfet_01v8  w=10     l=1.5    ad=2.9 as=2.9 pd=20.58 ps=20.58
XSW05    drain5    UP        cas5      VSS  sky130_fd_pr__nfet_01v8  w=3      l=0.15   ad=0.87 as=0.87 pd=6.58 ps=6.58
XCT05    TOP       NCT       cas5      VSS  sky130_fd_pr__nfet_01v8  w=5      l=0.3    ad=1.45 as=1.45 pd=10.58 ps=10.58
XCD05    VDD       NCD       cas5      VSS  sky130_fd_pr__nfet_01v8  w=5      l=0.3    ad=1.45 as=1.45 pd=10.58 ps=10.58
XHD05    cas5      UP        VRST      VDD  sky130_fd_pr__pfet_01v8  w=1      l=0.15   ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit 6
XSRC06   drain6    IREF      VSS       VSS  sky130_fd_pr__nfet_01v8  w=10     l=1.5    ad=2.9 as=2.9 pd=20.58 ps=20.58
XSW06    drain6    UP        cas6      VSS  sky130_fd_pr__nfet_01v8  w=3      l=0.15   ad=0.87 as=0.87 pd=6.58 ps=6.58
XCT06    TOP       NCT       cas6      VSS  sky130_fd_pr__nfet_01v8  w=5      l=0.3    ad=1.45 as=1.45 pd=10.58 ps=10.58
XCD06    VDD       NCD       cas6      VSS  sky130_fd_pr__nfet_01v8  w=5      l=0.3    ad=1.45 as=1.45 pd=10.58 ps=10.58
XHD06    cas6      UP        VRST      VDD  sky130_fd_pr__pfet_01v8  w=1      l=0.15   ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit 7
XSRC07   drain7    IREF      VSS       VSS  sky130_fd_pr__nfet_01v8  w=10     l=1.5    ad=2.9 as=2.9 pd=20.58 ps=20.58
XSW07    drain7    UP        cas7      VSS  sky130_fd_pr__nfet_01v8  w=3      l=0.15   ad=0.87 as=0.87 pd=6.58 ps=6.58
XCT07    TOP       NCT       cas7      VSS  sky130_fd_pr__nfet_01v8  w=5      l=0.3    ad=1.45 as=1.45 pd=10.58 ps=10.58
XCD07    VDD       NCD       cas7      VSS  sky130_fd_pr__nfet_01v8  w=5      l=0.3    ad=1.45 as=1.45 pd=10.58 ps=10.58
XHD07    cas7      UP        VRST      VDD  sky130_fd_pr__pfet_01v8  w=1      l=0.15   ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit 8
XSRC08   drain8    IREF      VSS       VSS  sky130_fd_pr__nfet_01v8  w=10     l=1.5    ad=2.9 as=2.9 pd=20.58 ps=20.58
XSW08    drain8    UP        cas8      VSS  sky130_fd_pr__nfet_01v8  w=3      l=0.15   ad=0.87 as=0.87 pd=6.58 ps=6.58
XCT08    TOP       NCT       cas8      VSS  sky130_fd_pr__nfet_01v8  w=5      l=0.3    ad=1.45 as=1.45 pd=10.58 ps=10.58
XCD08    VDD       NCD       cas8      VSS  sky130_fd_pr__nfet_01v8  w=5      l=0.3    ad=1.45 as=1.45 pd=10.58 ps=10.58
XHD08    cas8      UP        VRST      VDD  sky130_fd_pr__pfet_01v8  w=1      l=0.15   ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit 9
XSRC09   drain9    IREF      VSS       VSS  sky130_fd_pr__nfet_01v8  w=10     l=1.5    ad=2.9 as=2.9 pd=20.58 ps=20.58
XSW09    drain9    UP        cas9      VSS  sky130_fd_pr__nfet_01v8  w=3      l=0.15   ad=0.87 as=0.87 pd=6.58 ps=6.58
XCT09    TOP       NCT       cas9      VSS  sky130_fd_pr__nfet_01v8  w=5      l=0.3    ad=1.45 as=1.45 pd=10.58 ps=10.58
XCD09    VDD       NCD       cas9      VSS  sky130_fd_pr__nfet_01v8  w=5      l=0.3    ad=1.45 as=1.45 pd=10.58 ps=10.58
XHD09    cas9      UP        VRST      VDD  sky130_fd_pr__pfet_01v8  w=1      l=0.15   ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit 10
XSRC10   drain10   IREF      VSS       VSS  sky130_fd_pr__nfet_01v8  w=10     l=1.5    ad=2.9 as=2.9 pd=20.58 ps=20.58
XSW10    drain10   UP        cas10     VSS  sky130_fd_pr__nfet_01v8  w=3      l=0.15   ad=0.87 as=0.87 pd=6.58 ps=6.58
XCT10    TOP       NCT       cas10     VSS  sky130_fd_pr__nfet_01v8  w=5      l=0.3    ad=1.45 as=1.45 pd=10.58 ps=10.58
XCD10    VDD       NCD       cas10     VSS  sky130_fd_pr__nfet_01v8  w=5      l=0.3    ad=1.45 as=1.45 pd=10.58 ps=10.58
XHD10    cas10     UP        VRST      VDD  sky130_fd_pr__pfet_01v8  w=1      l=0.15   ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit 11
XSRC11   drain11   IREF      VSS       VSS  sky130_fd_pr__nfet_01v8  w=10     l=1.5    ad=2.9 as=2.9 pd=20.58 ps=20.58
XSW11    drain11   UP        cas11     VSS  sky130_fd_pr__nfet_01v8  w=3      l=0.15   ad=0.87 as=0.87 pd=6.58 ps=6.58
XCT11    TOP       NCT       cas11     VSS  sky130_fd_pr__nfet_01v8  w=5      l=0.3    ad=1.45 as=1.45 pd=10.58 ps=10.58
XCD11    VDD       NCD       cas11     VSS  sky130_fd_pr__nfet_01v8  w=5      l=0.3    ad=1.45 as=1.45 pd=10.58 ps=10.58
XHD11    cas11     UP        VRST      VDD  sky130_fd_pr__pfet_01v8  w=1      l=0.15   ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit 12
XSRC12   drain12   IREF      VSS       VSS  sky130_fd_pr__nfet_01v8  w=10     l=1.5    ad=2.9 as=2.9 pd=20.58 ps=20.58
XSW12    drain12   UP        cas12     VSS  sky130_fd_pr__nfet_01v8  w=3      l=0.15   ad=0.87 as=0.87 pd=6.58 ps=6.58
XCT12    TOP       NCT       cas12     VSS  sky130_fd_pr__nfet_01v8  w=5      l=0.3    ad=1.45 as=1.45 pd=10.58 ps=10.58
XCD12    VDD       NCD       cas12     VSS  sky130_fd_pr__nfet_01v8  w=5      l=0.3    ad=1.45 as=1.45 pd=10.58 ps=10.58
XHD12    cas12     UP        VRST      VDD  sky130_fd_pr__pfet_01v8  w=1      l=0.15   ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit 13
XSRC13   drain13   IREF      VSS       VSS  sky130_fd_pr__nfet_01v8  w=10     l=1.5    ad=2.9 as=2.9 pd=20.58 ps=20.58
XSW13    drain13   UP        cas13     VSS  sky130_fd_pr__nfet_01v8  w=3      l=0.15   ad=0.87 as=0.87 pd=6.58 ps=6.58
XCT13    TOP       NCT       cas13     VSS  sky130_fd_pr__nfet_01v8  w=5      l=0.3    ad=1.45 as=1.45 pd=10.58 ps=10.58
XCD13    VDD       NCD       cas13     VSS  sky130_fd_pr__nfet_01v8  w=5      l=0.3    ad=1.45 as=1.45 pd=10.58 ps=10.58
XHD13    cas13     UP        VRST      VDD  sky130_fd_pr__pfet_01v8  w=1      l=0.15   ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit 14
XSRC14   drain14   IREF      VSS       VSS  sky130_fd_pr__nfet_01v8  w=10     l=1.5    ad=2.9 as=2.9 pd=20.58 ps=20.58
XSW14    drain14   UP        cas14     VSS  sky130_fd_pr__nfet_01v8  w=3      l=0.15   ad=0.87 as=0.87 pd=6.58 ps=6.58
XCT14    TOP       NCT       cas14     VSS  sky130_fd_pr__nfet_01v8  w=5      l=0.3    ad=1.45 as=1.45 pd=10.58 ps=10.58
XCD14    VDD       NCD       cas14     VSS  sky130_fd_pr__nfet_01v8  w=5      l=0.3    ad=1.45 as=1.45 pd=10.58 ps=10.58
XHD14    cas14     UP        VRST      VDD  sky130_fd_pr__pfet_01v8  w=1      l=0.15   ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit 15
XSRC15   drain15   IREF      VSS       VSS  sky130_fd_pr__nfet_01v8  w=10     l=1.5    ad=2.9 as=2.9 pd=20.58 ps=20.58
XSW15    drain15   UP        cas15     VSS  sky130_fd_pr__nfet_01v8  w=3      l=0.15   ad=0.87 as=0.87 pd=6.58 ps=6.58
XCT15    TOP       NCT       cas15     VSS  sky130_fd_pr__nfet_01v8  w=5      l=0.3    ad=1.45 as=1.45 pd=10.58 ps=10.58
XCD15    VDD       NCD       cas15     VSS  sky130_fd_pr__nfet_01v8  w=5      l=0.3    ad=1.45 as=1.45 pd=10.58 ps=10.58
XHD15    cas15     UP        VRST      VDD  sky130_fd_pr__pfet_01v8  w=1      l=0.15   ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit 16
XSRC16   drain16   IREF      VSS       VSS  sky130_fd_pr__nfet_01v8  w=10     l=1.5    ad=2.9 as=2.9 pd=20.58 ps=20.58
XSW16    drain16   UP        cas16     VSS  sky130_fd_pr__nfet_01v8  w=3      l=0.15   ad=0.87 as=0.87 pd=6.58 ps=6.58
XCT16    TOP       NCT       cas16     VSS  sky130_fd_pr__nfet_01v8  w=5      l=0.3    ad=1.45 as=1.45 pd=10.58 ps=10.58
XCD16    VDD       NCD       cas16     VSS  sky130_fd_pr__nfet_01v8  w=5      l=0.3    ad=1.45 as=1.45 pd=10.58 ps=10.58
XHD16    cas16     UP        VRST      VDD  sky130_fd_pr__pfet_01v8  w=1      l=0.15   ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------
* TOP reset switch
* ------------------------------------------------------------

* sized to switch the 80 um PMOS gate in about 100 ps
XRIP     rst_b     RSTTOP    VDD       VDD  sky130_fd_pr__pfet_01v8  w=6      l=0.15   ad=1.74 as=1.74 pd=12.58 ps=12.58
XRIN     rst_b     RSTTOP    VSS       VSS  sky130_fd_pr__nfet_01v8  w=3      l=0.15   ad=0.87 as=0.87 pd=6.58 ps=6.58
* PMOS does the work at 1.2 V, 220 ohm at ss_cold
XRSP     TOP       rst_b     VRST      VDD  sky130_fd_pr__pfet_01v8  w=80     l=0.15   ad=23.2 as=23.2 pd=160.58 ps=160.58
* NMOS half, mostly off at 1.2 V
XRSN     TOP       RSTTOP    VRST      VSS  sky130_fd_pr__nfet_01v8  w=4      l=0.15   ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------

* 30 pF holds the gate-line kick near 3%, L of 2 um to respond within 100 ps
XDNG     VSS       IREF      VSS       VSS  sky130_fd_pr__nfet_01v8  w=50     l=2      ad=14.5 as=14.5 pd=100.58 ps=100.58 m=36
* 5 pF on the cascode bias
XDNC     VSS       NC        VSS       VSS  sky130_fd_pr__nfet_01v8  w=50     l=2      ad=14.5 as=14.5 pd=100.58 ps=100.58 m=6
* 5 pF, local charge for the TOP cascode gates
XDNT     VSS       NCT       VSS       VSS  sky130_fd_pr__nfet_01v8  w=50     l=2      ad=14.5 as=14.5 pd=100.58 ps=100.58 m=6
* 5 pF, local charge for the dump cascode gates
XDND     VSS       NCD       VSS       VSS  sky130_fd_pr__nfet_01v8  w=50     l=2      ad=14.5 as=14.5 pd=100.58 ps=100.58 m=6

.ends cp_core
