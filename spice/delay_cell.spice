* Lee-Kim delay cell

* The P/N ratio sets the supply pushing. A higher supply raises the swing, which
* slows the cell, and raises the input pair's drive and the loads' VSD, which
* speed it. Loads of 40/0.25 against an input pair of 12 and a cross pair of 6
* put the ring's own slope at fixed vbp slightly negative near 1.8 V
* (-0.3 %/100 mV at tt), so it offsets part of the bias current's rise with vdd.
* A wider input pair moves the slope positive and costs speed, a narrower one
* moves it negative.
.subckt delay_cell vdd vss vbp rst inp inn outp outn

* current-source loads
XMPP outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.35 nf=8 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ 0.4 mA at 1 GHz, longest L that keeps f(1.3 V) margin at ss_cold
XMPN outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.35 nf=8 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ same as XMPP

* input pair
XMIP outn inp vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ P/N ratio, sinks about ten times the load current
XMIN outp inn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as XMIP

* cross-coupled pair
XMXP outp outn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half the input pair, damps the in-phase mode
XMXN outn outp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as XMXP

* reset
* The gate of the matching device on outn is tied to vss, so outp and outn carry
* the same junction and overlap load.
XMR outp rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only fights the standby load current
XMRD outn vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMR, always off
.ends delay_cell
