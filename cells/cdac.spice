* ------------------------------------------------------------
* cdac.spice    binary MIM DAC with bit latches and switches
* ------------------------------------------------------------

* ------------------------------------------------------------
* bottom-plate switch pair and break-before-make driver
* ------------------------------------------------------------
* Each gate is released by the complement of the other side's final
* stage input, so the make edge waits one NAND delay after the break edge.
* CTRL and CTRLB come from the bit latch, CTRLB one stage earlier.
.subckt cdac_switch CTRL CTRLB PLATE VREFDAC VDD VSS
+ wref=1 mref=1 wgnd=1 mgnd=1 wbn=1 wbp=2 mb=1 mn=1

* reference side NAND
XMRP1  REFB CTRL  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m={mn} ad=0.29 as=0.29 pd=2.58 ps=2.58  $ m per branch, about FO4 into the gate buffer
XMRP2  REFB GNDB  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m={mn} ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same
XMRN1  REFB CTRL  REFS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={mn} ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series pair, twice a single NMOS
XMRN2  REFS GNDB  VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={mn} ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same

* ground side NAND
XMGP1  GNDB CTRLB VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m={mn} ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches the reference side NAND
XMGP2  GNDB REFB  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m={mn} ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same
XMGN1  GNDB CTRLB GNDS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={mn} ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same
XMGN2  GNDS REFB  VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={mn} ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same

* gate buffers
XMRBP  GREF REFB VDD VDD sky130_fd_pr__pfet_01v8 w={wbp} l=0.15 m={mb} ad={wbp*0.29} as={wbp*0.29} pd={2*wbp+0.58} ps={2*wbp+0.58}  $ per branch, about FO5 into the switch gate
XMRBN  GREF REFB VSS VSS sky130_fd_pr__nfet_01v8 w={wbn} l=0.15 m={mb} ad={wbn*0.29} as={wbn*0.29} pd={2*wbn+0.58} ps={2*wbn+0.58}  $ same
XMGBP  GGND GNDB VDD VDD sky130_fd_pr__pfet_01v8 w={wbp} l=0.15 m={mb} ad={wbp*0.29} as={wbp*0.29} pd={2*wbp+0.58} ps={2*wbp+0.58}  $ equal to the reference buffer so the gap stays one NAND delay
XMGBN  GGND GNDB VSS VSS sky130_fd_pr__nfet_01v8 w={wbn} l=0.15 m={mb} ad={wbn*0.29} as={wbn*0.29} pd={2*wbn+0.58} ps={2*wbn+0.58}  $ same

* switches
XMREF  PLATE GREF VREFDAC VSS sky130_fd_pr__nfet_01v8_lvt w={wref} l=0.15 m={mref} ad={wref*0.29} as={wref*0.29} pd={2*wref+0.58} ps={2*wref+0.58}  $ LVT for overdrive at 0.5 V source, scaled with branch weight
XMGND  PLATE GGND VSS     VSS sky130_fd_pr__nfet_01v8 w={wgnd} l=0.15 m={mgnd} ad={wgnd*0.29} as={wgnd*0.29} pd={2*wgnd+0.58} ps={2*wgnd+0.58}  $ full gate drive, about 0.6 of the reference switch

* wire estimates
CW2 REFB  VSS 2f
CW3 GNDB  VSS 2f
CW4 GREF  VSS 3f
CW5 GGND  VSS 3f
CW6 PLATE VSS 5f
.ends cdac_switch

* ------------------------------------------------------------
* bit latch
* ------------------------------------------------------------
* The plate follows TRIAL and is released for good when ABOVE rises while this
* bit is the active trial (TRIAL high, the next bit's trial still low). The
* latch clears when TRIAL falls at the end of the conversion. D returns the
* decision to the logic, so CODE and the plates hold the same decision.
.subckt cdac_latch TRIAL NEXTN ABOVE CTRL CTRLB TRIALN D VDD VSS

* trial inverter, also the next-bit input of the bit above
XMTP   TRIALN TRIAL  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ two gate loads and a short wire
XMTN   TRIALN TRIAL  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same

* set while this bit is the active trial and ABOVE is high
XMS1N  SETN   ABOVE  S1  VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1  $ late input at the output, stack of three
XMS2N  S1     TRIAL  S2  VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1  $ same
XMS3N  S2     NEXTN  VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1  $ same
XMS1P  SETN   ABOVE  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, keeps ABOVE light
XMS2P  SETN   TRIAL  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same
XMS3P  SETN   NEXTN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same

* NAND latch, REJ high once the bit is rejected
XML1P  REJ    SETN   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ set edge, drives the NOR and the other NAND
XML2P  REJ    REJB   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ hold, minimum
XML1N  REJ    SETN   L1  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XML2N  L1     REJB   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same
XML3P  REJB   REJ    VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XML4P  REJB   TRIAL  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ clear
XML3N  REJB   REJ    L2  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XML4N  L2     TRIAL  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same

* plate control, TRIAL and not rejected
* While TRIAL is high REJB is the inverse of REJ, so the NAND of TRIAL and
* REJB gives the plate control in two stages from TRIAL, the same count as a
* bare switch driver.
XMC1N  CTRLB  TRIAL  C1  VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ series pair, drives the ground NAND and the CTRL inverter
XMC2N  C1     REJB   VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ same
XMC1P  CTRLB  TRIAL  VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1  $ parallel pull-ups
XMC2P  CTRLB  REJB   VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1  $ same
XMC3P  CTRL   CTRLB  VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ up to three reference NAND pairs
XMC3N  CTRL   CTRLB  VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1  $ same

* decision line to the logic
* D is the inverse of REJ, one stage from the latch, so it is high between
* conversions while the plate is at VSS. The logic reads it only while every
* trial line is high, when it equals the plate's state.
XMD1P  D      REJ    VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1  $ 100 um of wire and one flip-flop input
XMD1N  D      REJ    VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ same

* wire estimates
CW1 TRIALN VSS 2f
CW2 SETN   VSS 1f
CW3 REJ    VSS 1f
CW4 REJB   VSS 1f
CW5 CTRL   VSS 2f
CW7 CTRLB  VSS 2f
CW8 C1     VSS 0.5f
.ends cdac_latch

* ------------------------------------------------------------
* array
* ------------------------------------------------------------
.subckt cdac TOP OFS TRIAL7 TRIAL6 TRIAL5 TRIAL4 TRIAL3 TRIAL2 TRIAL1 TRIAL0 ABOVE
+ D7 D6 D5 D4 D3 D2 D1 D0 VREFDAC VDD VSS

* capacitors, c0 (top plate) on TOP
XC7   TOP P7   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=128  $ unit 2 x 2 um
XC6   TOP P6   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=64   $ unit 2 x 2 um
XC5   TOP P5   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=32   $ unit 2 x 2 um
XC4   TOP P4   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16   $ unit 2 x 2 um
XC3   TOP P3   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8    $ unit 2 x 2 um
XC2   TOP P2   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4    $ unit 2 x 2 um
XC1   TOP P1   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2    $ unit 2 x 2 um
XC0   TOP P0   sky130_fd_pr__cap_mim_m3_1 w=2 l=2        $ unit 2 x 2 um
XCOFS TOP POFS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=6    $ K = 6 units, zero-gap code on scale at the TRIM code that the tester sets at ff_hot
XCDUM TOP VSS  sky130_fd_pr__cap_mim_m3_1 w=2 l=2        $ dummy unit, completes the binary sum

* offset branch inverter
XMOP  OFSB OFS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ drives one NAND input
XMON  OFSB OFS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, light load

* bit latches, bit 0 has no next trial
*    trial  next  above  control  inverse  trial inverse  decision
XL7  TRIAL7 TN6  ABOVE B7 BB7 TN7 D7 VDD VSS cdac_latch
XL6  TRIAL6 TN5  ABOVE B6 BB6 TN6 D6 VDD VSS cdac_latch
XL5  TRIAL5 TN4  ABOVE B5 BB5 TN5 D5 VDD VSS cdac_latch
XL4  TRIAL4 TN3  ABOVE B4 BB4 TN4 D4 VDD VSS cdac_latch
XL3  TRIAL3 TN2  ABOVE B3 BB3 TN3 D3 VDD VSS cdac_latch
XL2  TRIAL2 TN1  ABOVE B2 BB2 TN2 D2 VDD VSS cdac_latch
XL1  TRIAL1 TN0  ABOVE B1 BB1 TN1 D1 VDD VSS cdac_latch
XL0  TRIAL0 VDD  ABOVE B0 BB0 TN0 D0 VDD VSS cdac_latch

* switches and drivers
*            controls   plate              reference switch    ground switch       gate buffer
XS7   B7  BB7  P7   VREFDAC VDD VSS cdac_switch wref=5    mref=8 wgnd=5    mgnd=5 wbn=1    wbp=2    mb=4 mn=3  $ 40 um for 128 units with 50 ohm source
XS6   B6  BB6  P6   VREFDAC VDD VSS cdac_switch wref=5    mref=4 wgnd=5    mgnd=3 wbn=1    wbp=2    mb=2 mn=2  $ half of B7
XS5   B5  BB5  P5   VREFDAC VDD VSS cdac_switch wref=5    mref=2 wgnd=3    mgnd=2 wbn=1    wbp=2    mb=1  $ quarter of B7
XSOFS OFS OFSB POFS VREFDAC VDD VSS cdac_switch wref=3    mref=1 wgnd=1    mgnd=2 wbn=0.42 wbp=0.84 mb=1  $ 6 units, the 8-unit branch's switch
XS4   B4  BB4  P4   VREFDAC VDD VSS cdac_switch wref=5    mref=1 wgnd=3    mgnd=1 wbn=0.65 wbp=1.26 mb=1  $ eighth of B7
XS3   B3  BB3  P3   VREFDAC VDD VSS cdac_switch wref=3    mref=1 wgnd=1    mgnd=2 wbn=0.42 wbp=0.84 mb=1  $ nearest bins above scale
XS2   B2  BB2  P2   VREFDAC VDD VSS cdac_switch wref=1.26 mref=1 wgnd=0.84 mgnd=1 wbn=0.42 wbp=0.84 mb=1  $ nearest bins above scale
XS1   B1  BB1  P1   VREFDAC VDD VSS cdac_switch wref=0.65 mref=1 wgnd=0.42 mgnd=1 wbn=0.42 wbp=0.84 mb=1  $ nearest bins above scale
XS0   B0  BB0  P0   VREFDAC VDD VSS cdac_switch wref=0.42 mref=1 wgnd=0.42 mgnd=1 wbn=0.42 wbp=0.84 mb=1  $ minimum size

* wire estimates
CWTOP TOP     VSS 200f
CWREF VREFDAC VSS 20f
CWABV ABOVE   VSS 20f  $ across the eight drivers
.ends cdac
