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
XRS8 rs7 vss vss sky130_fd_pr__res_high_po w=0.35 l=4 $ same as XRS1; 9 kOhm at vsense puts its pole near 300 MHz

* bias
XRB vdd nbias vss sky130_fd_pr__res_high_po w=0.35 l=97 $ about 9 uA into the diode
XMBN nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of every sink below

* proportional feed
* XMRD carries a third of the NMOS mirror's current at 0.3 to 0.5 V of VSD, near
* the feed's 0.18 to 0.24 V and far from a plain diode's 1 V, because XMRF holds
* its drain one VGS above its gate. The feed then copies it nearly by width at
* every corner. XMRF only pulls the gate up. When ngate steps at enable,
* XMRB sees the replica's drain fall and XMRK pulls the gate down until the drain
* recovers, and the bleed then turns the boost off within a nanosecond.
XMRP d ngate vss vss sky130_fd_pr__nfet_01v8 w=46.8 l=1.75 nf=3 ad=9.05 as=9.05 pd=102.6 ps=102.6 $ a third of XMND, 82 um2 of gate on ngate
XMRD d g vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.25 nf=3 ad=9.28 as=9.28 pd=105.0 ps=105.0 $ feed over replica 45 by width, for the ring and vtoi's two branches on vring; the shunt keeps 0.24 to 0.47 mA at ff and vctrl 0.9 V
XMRF vdd d g vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ its VGS sets the replica's VSD
XMRS g nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a fraction of a microampere, only holds the follower on
XMRB k d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off while the replica's drain sits within |VTP| of vdd
XMRN k k vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boost diode
XMRK g k vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times the diode, pulls the 5 pF of feed gate down by 0.1 V within a nanosecond at enable
XMRKB k nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ bleed of one bias unit
XMF1 vring g vdd vdd sky130_fd_pr__pfet_01v8 w=540 l=0.25 nf=30 ad=78.3 as=78.3 pd=1090 ps=1090 $ with XMF2 to XMF4 W/L 8640: 0.18 V of VSD against 0.15 V of VDSAT at 5.5 mA (ss_cold, vctrl 1.3 V), 7 %/100mV of output conductance at 3 mA
XMF2 vring g vdd vdd sky130_fd_pr__pfet_01v8 w=540 l=0.25 nf=30 ad=78.3 as=78.3 pd=1090 ps=1090 $ same as XMF1
XMF3 vring g vdd vdd sky130_fd_pr__pfet_01v8 w=540 l=0.25 nf=30 ad=78.3 as=78.3 pd=1090 ps=1090 $ same as XMF1
XMF4 vring g vdd vdd sky130_fd_pr__pfet_01v8 w=540 l=0.25 nf=30 ad=78.3 as=78.3 pd=1090 ps=1090 $ same as XMF1

* fixed feed
* Both sinks add to the replica's current, so the feed carries 45 times their
* sum at the feed's own VSD. The standing part stays on while en is low, because
* the keeper's share alone falls short of the ring's standby draw at ss_hot.
XMXE d en fs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable switch
XMXS fs nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter unit, about 0.1 mA of feed for the converter's static draw
XMXK d nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three quarters of a unit, about 0.3 mA of standing shunt current, 0.13 mA left at ff_hot and vctrl 0.5 V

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
XRZ aout cz vss sky130_fd_pr__res_high_po w=0.35 l=24 $ about 30 kOhm, a gain of 17 to 22 from the pair's inputs to the shunt's gate above the zero
XCZ vss cz vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.33 pF, zero near 16 MHz

* shunt
XMSH vring aout shs vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=41.16 ps=41.16 $ wide, so its gate moves little between standby and the trim
XRSH shs vss vss sky130_fd_pr__res_high_po w=5.73 l=2 $ about 190 Ohm, 2.6 mS of shunt gm at 0.67 mA where the bare device has 6 mS, so the crossover stays put at high vctrl

* decoupling
XCR vss vring vss vss sky130_fd_pr__nfet_01v8 w=900 l=10 nf=45 ad=130.5 as=130.5 pd=1812 ps=1812 $ 75 pF, 9000 um2 of gate; with XCREF and XCZ 9400 um2
.ends ring_reg
