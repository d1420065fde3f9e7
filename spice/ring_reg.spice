* Ring supply regulator

.subckt ring_reg vdd vss en ngate vring

* reference
XRD1 vdd vref vss sky130_fd_pr__res_high_po w=0.35 l=100 $ one of nine equal segments, vref at 8/9 of vdd
XRD2 vref rd2 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ same as XRD1
XRD3 rd2 rd3 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ same as XRD1
XRD4 rd3 rd4 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ same as XRD1
XRD5 rd4 rd5 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ same as XRD1
XRD6 rd5 rd6 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ same as XRD1
XRD7 rd6 rd7 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ same as XRD1
XRD8 rd7 rd8 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ same as XRD1
XRD9 rd8 vss vss sky130_fd_pr__res_high_po w=0.35 l=100 $ same as XRD1
XCREF vss vref vss vss sky130_fd_pr__nfet_01v8 w=60 l=12 nf=6 ad=1.74 as=1.74 pd=21.16 ps=21.16 $ about 6 pF, 240 kHz with the divider's 110 kOhm

* proportional feed
XMRP nrep ngate vss vss sky130_fd_pr__nfet_01v8 w=46.8 l=1.75 nf=3 ad=4.52 as=4.52 pd=33.4 ps=33.4 $ a third of the NMOS mirror
XMRD nrep nrep vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=2 ad=3.48 as=3.48 pd=26.32 ps=26.32 $ replica diode
XMF1 vring nrep vdd vdd sky130_fd_pr__pfet_01v8 w=540 l=0.25 nf=30 ad=78.3 as=78.3 pd=1090 ps=1090 $ with XMF2 45 times the diode
XMF2 vring nrep vdd vdd sky130_fd_pr__pfet_01v8 w=540 l=0.25 nf=30 ad=78.3 as=78.3 pd=1090 ps=1090 $ same as XMF1

* fixed feed
XRFB vdd rfb vss sky130_fd_pr__res_high_po w=0.35 l=25 $ about 30 uA into the fixed leg's diode while enabled
XMFS rfb en pfixn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable switch
XRFK vdd pfixn vss sky130_fd_pr__res_high_po w=0.35 l=80 $ about 10 uA always, for the standby shunt current
XMFD pfixn pfixn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS diode
XMFM pfix pfixn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one to one
XMFP pfix pfix vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ PMOS diode
XMFX vring pfix vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.25 nf=4 ad=8.7 as=8.7 pd=64.32 ps=64.32 $ ten times the diode

* error amplifier
XRAB vdd nbias vss sky130_fd_pr__res_high_po w=0.35 l=22 $ about 40 uA
XMBN nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias diode
XMT tail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=10.58 ps=10.58 $ twice the diode
XMA amid vring tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sense side
XMB aout vref tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference side
XMLA amid amid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load, short for a low VSG
XMLB aout amid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load

* shunt
XMSH vring aout vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the feed's excess

* decoupling
XCR vss vring vss vss sky130_fd_pr__nfet_01v8 w=800 l=10 nf=40 ad=23.2 as=23.2 pd=1640 ps=1640 $ about 66 pF
.ends ring_reg
