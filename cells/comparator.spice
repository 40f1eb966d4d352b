* ------------------------------------------------------------
* comparator.spice    gated StrongARM latch with decision output
* ------------------------------------------------------------
.subckt comparator TOP VRST CLK CMPEN ABOVE VDD VSS

* ------------------------------------------------------------
* clock buffer
* ------------------------------------------------------------
XMB1P  CLKB CLK  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the delay line, the gate and ABOVE
XMB1N  CLKB CLK  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same

* ------------------------------------------------------------
* evaluation delay
* ------------------------------------------------------------
* The inverter chain holds evaluation back from the falling CLK edge, so
* the DAC has settled before the latch samples TOP.
XMD1P  D1    CLKB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum inverter, delay from stage count
XMD1N  D1    CLKB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same
XMD2P  D2    D1    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same
XMD2N  D2    D1    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same
XMD3P  D3    D2    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same
XMD3N  D3    D2    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same
XMD4P  D4    D3    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same
XMD4N  D4    D3    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same
XMD5P  D5    D4    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same
XMD5N  D5    D4    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same
XMD6P  CLKBD D5    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same
XMD6N  CLKBD D5    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same

* ------------------------------------------------------------
* clock gate
* ------------------------------------------------------------
* Evaluation runs from the delayed falling edge to the next rising edge,
* while CMPEN is high.
XMG1P  CKB  CMPEN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one of three parallel pull-ups
XMG2P  CKB  CLKB  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same
XMG3P  CKB  CLKBD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same
XMG1N  CKB  CLKBD G1  VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ stack of three, late input at the output
XMG2N  G1   CLKB  G2  VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same
XMG3N  G2   CMPEN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same
XMCKP  CK   CKB   VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ latch clock, about 15 fF of gates
XMCKN  CK   CKB   VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same

* ------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------
XMT1   TAIL CK    VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail, as wide as one input device pair
XMT2   TAIL CK    VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same
XMI1A  X1   TOP   TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ LVT for overdrive at 0.8 V common mode, 8 um for noise
XMI1B  X1   TOP   TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same
XMI2A  X2   VRST  TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same
XMI2B  X2   VRST  TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same
XMN1   OUTN OUTP  X1   VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ LVT so regeneration starts with X near ground at 0.8 V common mode
XMN2   OUTP OUTN  X2   VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same
XMP1   OUTN OUTP  VDD  VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ equal to the NMOS pair
XMP2   OUTP OUTN  VDD  VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same
XMR1   OUTN CK    VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reset within the low CLK half period
XMR2   OUTP CK    VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same
XMR3   X1   CK    VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same
XMR4   X2   CK    VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same

* ------------------------------------------------------------
* VRST decoupling
* ------------------------------------------------------------
* The input pair draws a charge from both inputs when the tail falls.
* TOP holds it on 2.9 pF, so VRST gets a matching MIM load to see the
* same step. Behind 50 ohm alone VRST would recover within picoseconds
* and leave millivolts of offset between the inputs.
XCR    VRST VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=4  $ about 3.2 pF, tracks the DAC over MIM corners

* ------------------------------------------------------------
* decision output
* ------------------------------------------------------------
* Both latch outputs fall together by about 1 V before one of them regenerates
* back to VDD, so SET and RESET both rise part way on every decision. SETH
* follows SET only above about 1 V and RESETN drops as soon as RESET passes
* about 0.6 V, so that dip never raises ABOVE on a decision below VRST. The
* first inverters are equal, so the latch outputs stay equally loaded.
XMJ1P  SET    OUTN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ light, equal load on both latch outputs
XMJ1N  SET    OUTN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same
XMJ2P  RESET  OUTP  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same
XMJ2N  RESET  OUTP  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same
XMJ3P  SETB   SET   VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1  $ high threshold
XMJ3N  SETB   SET   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same
XMJ4P  SETH   SETB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ drives one gate input
XMJ4N  SETH   SETB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same
XMJ5P  RESETN RESET VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ low threshold, same gate area as SETB
XMJ5N  RESETN RESET VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1  $ same

* ABOVE while SETH, not RESET, and the clock low
* SET is low whenever the latch is in reset, so the clock only closes the
* window. It is taken at CLKB, two stages ahead of the latch's own reset, so
* that ABOVE falls well before the next trial line rises.
XMA1N  AN   SETH   A1  VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1  $ stack of three, three times a single NMOS
XMA2N  A1   RESETN A2  VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1  $ same
XMA3N  A2   CLKB   VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1  $ same
XMA1P  AN   SETH   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ parallel pull-ups
XMA2P  AN   RESETN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same
XMA3P  AN   CLKB   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same
XMAOP  ABOVE AN    VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ eight bit latches and 100 um of wire
XMAON  ABOVE AN    VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same

* ------------------------------------------------------------
* wire estimates
* ------------------------------------------------------------
CW1  CLKB  VSS 3f
CWD1  D1    VSS 1f
CWD2  D2    VSS 1f
CWD3  D3    VSS 1f
CWD4  D4    VSS 1f
CWD5  D5    VSS 1f
CW6  CLKBD VSS 2f
CW7  CKB   VSS 2f
CW8  CK    VSS 4f
CW9  X1    VSS 2f
CW10 X2    VSS 2f
CW11 OUTN  VSS 2f
CW12 OUTP  VSS 2f
CW13 RESETN VSS 1f
CW19 SETB  VSS 1f
CW20 SETH  VSS 1f
CW14 AN    VSS 1f
CW17 SET   VSS 1f
CW18 RESET VSS 1f
CW15 ABOVE VSS 2f
CW16 TAIL  VSS 2f
.ends comparator
