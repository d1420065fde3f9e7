* Control voltage to bias current

.subckt vtoi vdd vss en vctrl vbp

* enable inverter
XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one keeper gate
XMEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ drives one keeper gate

* degenerated converter
XMD pgate vctrl source vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ long, its drain follows vdd; wide for a low VGS
* The resistor is drawn as these segments between two dummies. The kit adds a
* head resistance and 0.247 um of body to every instance, which LVS does not see
* when it merges series segments, so each drawn segment is its own instance here.
XR1 source rseg1 vss sky130_fd_pr__res_high_po w=1.41 l=2.09 $ four segments of 2.09 um, 3.0 kOhm in all like one of 12 um, 67 uA at vctrl 0.9 V (tt)
XR2 rseg1 rseg2 vss sky130_fd_pr__res_high_po w=1.41 l=2.09 $ same as XR1
XR3 rseg2 rseg3 vss sky130_fd_pr__res_high_po w=1.41 l=2.09 $ same as XR1
XR4 rseg3 rbottom vss sky130_fd_pr__res_high_po w=1.41 l=2.09 $ same as XR1
XMS rbottom en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ on-resistance small against the resistor

* PMOS mirror
* Both mirror devices sit under a cascode on the common bias vcas, so their VSD
* is equal and does not follow vdd. At L = 0.15 um and low VSG their current moves
* by more than 10 % per 100 mV of VSD, which a plain mirror turned into supply pushing.
XMPD pdiode pgate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=20 ad=29 as=29 pd=200.6 ps=200.6 $ VSG at most 0.93 V at ss_cold, vctrl 1.3 V
XMPDC pgate vcas pdiode vdd sky130_fd_pr__pfet_01v8 w=140 l=0.25 nf=28 ad=40.6 as=40.6 pd=280.6 ps=280.6 $ cascode, wide for headroom under XMPD
XMPM pmirror pgate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=20 ad=29 as=29 pd=200.6 ps=200.6 $ same as XMPD, one to one
XMPC ngate vcas pmirror vdd sky130_fd_pr__pfet_01v8 w=140 l=0.25 nf=28 ad=40.6 as=40.6 pd=280.6 ps=280.6 $ same as XMPDC

* cascode bias
* Always on, so the cascodes conduct at enable and whenever vctrl starts from 0 V.
XMBC vcas vcas vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VSG near 1.2 V, leaves about 0.2 V VSD on the mirror
XMBS vcas vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 10 uA

* NMOS mirror
XMND ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same L as XMNM, for matching
XMNM vbp ngate vss vss sky130_fd_pr__nfet_01v8 w=70 l=1 nf=14 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ 3.5 times XMND; long, its drain follows vdd; wide for 100 mV above VDSAT at ss_cold

* vbp diode
XMPB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.35 nf=4 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ L and current density of the ring loads, which mirror it two to one

* standby keeper
* While en is low a few microamperes hold the chain just above threshold, so vbp
* rests near vdd - |VTP| and moves only by the loads' overdrive at enable.
XMK pgate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 5 uA
.ends vtoi
