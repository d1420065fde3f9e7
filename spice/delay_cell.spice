* Lee-Kim delay cell

* The P/N ratio sets the supply pushing. A higher supply raises the swing, which
* slows the cell, and raises the input pair's drive and the loads' VSD, which
* speed it. Loads of 56/0.35 against an input pair of 12 and a cross pair of 6
* make the swing term (-5.6 %/100 mV at fixed vbp) outweigh the drive (+3.5) and
* load (+1.3) terms, so the ring alone runs at -0.3 to -1.2 %/100 mV over the
* corners and cancels most of the bias current's rise with vdd (+1.2 to +1.8).
* The input pair was swept from 10 to 16 um: at ff_cold the total has its
* minimum near 12 to 14 um, so the load length and not the width closes it.
.subckt delay_cell vdd vss vbp rst inp inn outp outn

* current-source loads
XMPP outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.28 nf=8 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ 0.35 um cuts the load term from 2.1 to 1.3 %/100 mV and keeps f(1.3 V) at 1.45 GHz at ss_cold
XMPN outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.28 nf=8 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ same as XMPP

* input pair
* Four 3 um fingers make the pair common-centroid (ABBA). Every source and
* drain is a shared 0.28 um strip in the layout, two of each for a device.
XMIP outn inp vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.68 as=1.68 pd=13.12 ps=13.12 $ P/N ratio, sinks about ten times the load current
XMIN outp inn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.68 as=1.68 pd=13.12 ps=13.12 $ same as XMIP

* cross-coupled pair
XMXP outp outn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half the input pair, damps the in-phase mode
XMXN outn outp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as XMXP

* reset
* The gate of the matching device on outn is tied to vss, so outp and outn carry
* the same junction and overlap load.
XMR outp rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only fights the standby load current
XMRD outn vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMR, always off
.ends delay_cell
