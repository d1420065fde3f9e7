* Lee-Kim delay cell

* The P/N ratio sets the supply pushing. The cell sits on vring, which follows
* vdd at 8/9, so a higher supply raises the swing, which slows the cell, and
* raises the input pair's drive and the loads' VSD, which speed it. Loads of
* 56/0.28 against an input pair of 12 and a cross pair of 6 make the swing term
* (-5.7 to -5.9 %/100 mV of vdd at fixed VSG) outweigh the drive (+2.8 to +3.1)
* and load (+1.5 to +1.7) terms, so the ring alone runs at -0.8 to -1.6 %/100 mV
* at ff_cold and ss_hot and cancels most of the bias current's rise with the
* rail (+1.3 to +1.9). At 0.25 um the load term at ff_cold reached +2.6, and
* neither the input pair (10 to 14 um) nor the cross pair (4 to 8 um) closed it.
.subckt delay_cell vdd vss vbp rst inp inn outp outn

* current-source loads
XMPP outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.28 nf=8 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ shortest L that meets pushing at ff_cold with margin; lowers VSG for the NMOS mirror's headroom on vring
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
