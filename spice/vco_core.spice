* Three-stage ring oscillator core

.include vtoi.spice
.include delay_cell.spice

* Ring of three identical cells with equal loads on every output
.subckt vco_ring vdd vss vbp enb outp outn

* ring
* Stage three's outputs return crossed to stage one. Only stage one's reset is driven.
Xstage1 vdd vss vbp enb outn outp ring1p ring1n delay_cell
Xstage2 vdd vss vbp vss ring1p ring1n ring2p ring2n delay_cell
Xstage3 vdd vss vbp vss ring2p ring2n outp outn delay_cell

* dummy converter inputs
* Each ring output of stages one and two carries the converter's input load: two
* NMOS gates of 1/0.15 and two PMOS gates of 2/0.15. Drains and sources are tied
* to the device's own rail, so only the gate load remains.
XMD1PN1 vss ring1p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ converter input contract
XMD1PN2 vss ring1p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ converter input contract
XMD1PP1 vdd ring1p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ converter input contract
XMD1PP2 vdd ring1p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ converter input contract
XMD1NN1 vss ring1n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ converter input contract
XMD1NN2 vss ring1n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ converter input contract
XMD1NP1 vdd ring1n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ converter input contract
XMD1NP2 vdd ring1n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ converter input contract
XMD2PN1 vss ring2p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ converter input contract
XMD2PN2 vss ring2p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ converter input contract
XMD2PP1 vdd ring2p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ converter input contract
XMD2PP2 vdd ring2p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ converter input contract
XMD2NN1 vss ring2n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ converter input contract
XMD2NN2 vss ring2n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ converter input contract
XMD2NP1 vdd ring2n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ converter input contract
XMD2NP2 vdd ring2n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ converter input contract

* The wiring comes from the extracted layout (layout/vco_core.py).
.ends vco_ring

.subckt vco_core vdd vring vss en vctrl ngate outp outn

* bias
Xbias vdd vring vss en vctrl vbp ngate vtoi

* reset driver
XMRP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one reset gate
XMRN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ drives one reset gate

* ring
Xring vring vss vbp enb outp outn vco_ring
.ends vco_core
