* ------------------------------------------------------------
* cdac.spice    binary MIM DAC with bottom-plate switches
* ------------------------------------------------------------

* ------------------------------------------------------------
* bottom-plate switch pair and break-before-make driver
* ------------------------------------------------------------
* Each gate is released by the complement of the other side's final
* stage input, so the make edge waits one NAND delay after the break edge.
.subckt cdac_switch CTRL PLATE VREFDAC VDD VSS
+ wref=1 mref=1 wgnd=1 mgnd=1 wbn=1 wbp=2 mb=1 mn=1

* input inverter
XMINP  CTRLB CTRL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ drives one NAND input
XMINN  CTRLB CTRL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, light load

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
CW1 CTRLB VSS 1f
CW2 REFB  VSS 2f
CW3 GNDB  VSS 2f
CW4 GREF  VSS 3f
CW5 GGND  VSS 3f
CW6 PLATE VSS 5f
.ends cdac_switch

* ------------------------------------------------------------
* array
* ------------------------------------------------------------
.subckt cdac TOP OFS B7 B6 B5 B4 B3 B2 B1 B0 VREFDAC VDD VSS

* capacitors, c0 (top plate) on TOP
XC7   TOP P7   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=128  $ unit 2 x 2 um
XC6   TOP P6   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=64   $ unit 2 x 2 um
XC5   TOP P5   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=32   $ unit 2 x 2 um
XC4   TOP P4   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16   $ unit 2 x 2 um
XC3   TOP P3   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8    $ unit 2 x 2 um
XC2   TOP P2   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4    $ unit 2 x 2 um
XC1   TOP P1   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2    $ unit 2 x 2 um
XC0   TOP P0   sky130_fd_pr__cap_mim_m3_1 w=2 l=2        $ unit 2 x 2 um
XCOFS TOP POFS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16   $ K = 16 units, zero-gap code 1 or more at the fast corners, chosen over the crossings
XCDUM TOP VSS  sky130_fd_pr__cap_mim_m3_1 w=2 l=2        $ dummy unit, completes the binary sum

* switches and drivers
*            control plate                 reference switch    ground switch       gate buffer
XS7   B7  P7   VREFDAC VDD VSS cdac_switch wref=5    mref=8 wgnd=5    mgnd=5 wbn=1    wbp=2    mb=4 mn=3  $ 40 um for 128 units with 50 ohm source
XS6   B6  P6   VREFDAC VDD VSS cdac_switch wref=5    mref=4 wgnd=5    mgnd=3 wbn=1    wbp=2    mb=2 mn=2  $ half of B7
XS5   B5  P5   VREFDAC VDD VSS cdac_switch wref=5    mref=2 wgnd=3    mgnd=2 wbn=1    wbp=2    mb=1  $ quarter of B7
XSOFS OFS POFS VREFDAC VDD VSS cdac_switch wref=7    mref=1 wgnd=1    mgnd=4 wbn=1    wbp=2    mb=1  $ 16 units, nearest bins
XS4   B4  P4   VREFDAC VDD VSS cdac_switch wref=5    mref=1 wgnd=3    mgnd=1 wbn=0.65 wbp=1.26 mb=1  $ eighth of B7
XS3   B3  P3   VREFDAC VDD VSS cdac_switch wref=3    mref=1 wgnd=1    mgnd=2 wbn=0.42 wbp=0.84 mb=1  $ nearest bins above scale
XS2   B2  P2   VREFDAC VDD VSS cdac_switch wref=1.26 mref=1 wgnd=0.84 mgnd=1 wbn=0.42 wbp=0.84 mb=1  $ nearest bins above scale
XS1   B1  P1   VREFDAC VDD VSS cdac_switch wref=0.65 mref=1 wgnd=0.42 mgnd=1 wbn=0.42 wbp=0.84 mb=1  $ nearest bins above scale
XS0   B0  P0   VREFDAC VDD VSS cdac_switch wref=0.42 mref=1 wgnd=0.42 mgnd=1 wbn=0.42 wbp=0.84 mb=1  $ minimum size

* wire estimates
CWTOP TOP     VSS 200f
CWREF VREFDAC VSS 20f
.ends cdac
