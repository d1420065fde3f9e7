* Ring supply regulator

.subckt ring_reg vdd vss en ngate vring

* reference divider
* vref is the tap at 5/9 of vdd. The amplifier compares it with 5/8 of vring,
* so vring settles at 8/9 of vdd.
XRD1 vdd rd1 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ nine equal segments of about 124 kOhm, 1.1 MOhm in all
XRD2 rd1 rd2 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ same as XRD1
XRD3 rd2 rd3 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ same as XRD1
XRD4 rd3 vref vss sky130_fd_pr__res_high_po w=0.35 l=100 $ same as XRD1
XRD5 vref rd5 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ same as XRD1
XRD6 rd5 rd6 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ same as XRD1
XRD7 rd6 rd7 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ same as XRD1
XRD8 rd7 rd8 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ same as XRD1
XRD9 rd8 vss vss sky130_fd_pr__res_high_po w=0.35 l=100 $ same as XRD1
XCREF vss vref vss vss sky130_fd_pr__nfet_01v8 w=30 l=12 nf=2 ad=4.35 as=4.35 pd=32.9 ps=32.9 $ 3 pF on the 276 kOhm of the tap, corner near 190 kHz

* vring sense divider
XRS1 vring rs1 vss sky130_fd_pr__res_high_po w=0.35 l=4 $ eight equal segments of about 4.9 kOhm, 40 uA from vring
XRS2 rs1 rs2 vss sky130_fd_pr__res_high_po w=0.35 l=4 $ same as XRS1
XRS3 rs2 vsense vss sky130_fd_pr__res_high_po w=0.35 l=4 $ same as XRS1
XRS4 vsense rs4 vss sky130_fd_pr__res_high_po w=0.35 l=4 $ same as XRS1
XRS5 rs4 rs5 vss sky130_fd_pr__res_high_po w=0.35 l=4 $ same as XRS1
XRS6 rs5 rs6 vss sky130_fd_pr__res_high_po w=0.35 l=4 $ same as XRS1
XRS7 rs6 rs7 vss sky130_fd_pr__res_high_po w=0.35 l=4 $ same as XRS1
XRS8 rs7 vss vss sky130_fd_pr__res_high_po w=0.35 l=4 $ same as XRS1; 9 kOhm at vsense keeps its pole above 300 MHz

* bias
XRB vdd nbias vss sky130_fd_pr__res_high_po w=0.35 l=97 $ about 9 uA into the diode
XMBN nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of every sink below

* proportional feed
* XMRD carries a third of the NMOS mirror's current at about the feed's own VSD,
* because XMRF holds its drain one VGS above its gate, so the feed copies it by
* width at every corner. XMRF only pulls the gate up. When ngate steps at enable,
* XMRB sees the replica's drain fall and XMRK pulls the gate down until the drain
* recovers, and the bleed then turns the boost off within a nanosecond.
XMRP d ngate vss vss sky130_fd_pr__nfet_01v8 w=46.8 l=1.75 nf=3 ad=9.05 as=9.05 pd=102.6 ps=102.6 $ a third of XMND, 0.53 ns of start-up on ngate
XMRD d g vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.25 nf=3 ad=11.6 as=11.6 pd=131.2 ps=131.2 $ feed over replica 36 by width, 5 to 10 % above the ring's need at ff
XMRF vdd d g vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ its VGS sets the replica's VSD near 0.25 V
XMRS g nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a fraction of a microampere, only holds the follower on
XMRB k d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off while the replica's drain sits within |VTP| of vdd
XMRN k k vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boost diode
XMRK g k vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times the diode, moves 5 pF of feed gate by 0.2 V in about 1 ns
XMRKB k nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ bleed of one bias unit
XMF1 vring g vdd vdd sky130_fd_pr__pfet_01v8 w=540 l=0.25 nf=30 ad=78.3 as=78.3 pd=1090 ps=1090 $ with XMF2 to XMF4 W/L 8640, VSD above VDSAT at 7 mA (ss_cold) with 0.19 V; 8 %/100mV of output conductance at 3 mA
XMF2 vring g vdd vdd sky130_fd_pr__pfet_01v8 w=540 l=0.25 nf=30 ad=78.3 as=78.3 pd=1090 ps=1090 $ same as XMF1
XMF3 vring g vdd vdd sky130_fd_pr__pfet_01v8 w=540 l=0.25 nf=30 ad=78.3 as=78.3 pd=1090 ps=1090 $ same as XMF1
XMF4 vring g vdd vdd sky130_fd_pr__pfet_01v8 w=540 l=0.25 nf=30 ad=78.3 as=78.3 pd=1090 ps=1090 $ same as XMF1

* fixed feed
* Both sinks add to the replica's current, so the feed carries 36 times their
* sum at the feed's own VSD. The standing part stays on while en is low, because
* the keeper's share alone falls short of the ring's standby draw at ss_hot.
XMXE d en fs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable switch
XMXS fs nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter unit, about 0.09 mA of feed for the converter's static draw
XMXK d nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three quarters of a unit, about 0.25 mA of standing shunt current, 0.13 mA left at ff_hot and vctrl 0.5 V

* error amplifier
XMT tail nbias vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.28 as=9.28 pd=130.3 ps=130.3 $ eight units, 70 uA; wide for 0.2 V of VDS at ss_cold
XMA amid vsense tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion, 0.56 to 0.73 mS
XMB aout vref tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as XMA
XMLA amid amid vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide for a low VSG, so amid sits near the shunt's gate and the offset stays small
XMLB aout amid vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ same as XMLA

* compensation
* The zero sits at about 0.4 of the crossover at tt and vctrl 0.9 V. A lower
* zero slows vring's settling after enable, a higher one costs phase at vctrl
* 0.5 V, where the shunt's current and the crossover are lowest.
XRZ aout cz vss sky130_fd_pr__res_high_po w=0.35 l=24 $ about 30 kOhm, 11 times the pair's gm into the shunt's gate
XCZ vss cz vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.33 pF, zero near 16 MHz

* shunt
XMSH vring aout shs vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=41.16 ps=41.16 $ weak inversion up to about 0.5 mA, so its gate moves little between standby and the trim
XRSH shs vss vss sky130_fd_pr__res_high_po w=5.73 l=2 $ about 190 Ohm, holds the shunt's gm near 4 mS at 1.6 mA, so the crossover falls at high vctrl

* decoupling
XCR vss vring vss vss sky130_fd_pr__nfet_01v8 w=900 l=10 nf=45 ad=130.5 as=130.5 pd=1812 ps=1812 $ 75 pF, 9000 um2 of gate; with XCREF and XCZ 9400 um2
.ends ring_reg
