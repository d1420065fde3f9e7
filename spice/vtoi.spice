* Control voltage to bias current

.subckt vtoi vdd vring vss en vctrl vbp ngate

* enable inverter
XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one keeper gate
XMEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ drives one keeper gate

* degenerated converter
* The first branch carries the vbp diode's whole current and both mirrors are one
* to one, because the relative noise of each device falls as its current rises.
XMD pgate vctrl source vss sky130_fd_pr__nfet_01v8 w=280 l=1 nf=14 ad=81.2 as=81.2 pd=560.58 ps=560.58 $ long, its drain follows vring; wide for a low VGS
* The resistor is drawn as these segments between two dummies. The kit adds a
* head resistance and 0.247 um of body to every instance, which LVS does not see
* when it merges series segments, so each drawn segment is its own instance here.
XR1 source rseg1 vss sky130_fd_pr__res_high_po w=1.41 l=0.68 $ two segments of 0.68 um, 0.87 kOhm in all, 0.24 mA at vctrl 0.9 V (tt)
XR2 rseg1 rbottom vss sky130_fd_pr__res_high_po w=1.41 l=0.68 $ same as XR1
XMS rbottom en vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ on-resistance small against the resistor

* PMOS mirror
* The mirror and its cascodes sit on vring. On vdd, their junctions and gate
* capacitances to the rail moved the loads' current by 1.7 to 12.9 % per 100 mV
* of ripple at 10.7 to 131.9 MHz, 25 to 16 ps of clk error per 10 mV, which no
* regulator behind them removes. Both mirror devices sit under a cascode on the
* common bias vcas, so their VSD is equal. At L = 0.15 um and low VSG their
* current moves by more than 10 % per 100 mV of VSD.
XMPD pdiode pgate vring vring sky130_fd_pr__pfet_01v8 w=364 l=0.15 nf=28 ad=105.6 as=105.6 pd=728.58 ps=728.58 $ VSG at most 0.93 V at ss_cold, vctrl 1.3 V
XMPDC pgate vcas pdiode vring sky130_fd_pr__pfet_01v8 w=504 l=0.25 nf=36 ad=146.2 as=146.2 pd=1008.58 ps=1008.58 $ cascode, wide for headroom under XMPD
XMPM pmirror pgate vring vring sky130_fd_pr__pfet_01v8 w=364 l=0.15 nf=28 ad=105.6 as=105.6 pd=728.58 ps=728.58 $ same as XMPD, one to one
XMPC ngate vcas pmirror vring sky130_fd_pr__pfet_01v8 w=504 l=0.25 nf=36 ad=146.2 as=146.2 pd=1008.58 ps=1008.58 $ same as XMPDC

* cascode bias
* Always on, so the cascodes conduct at enable and whenever vctrl starts from 0 V.
XMBC vcas vcas vring vring sky130_fd_pr__pfet_01v8 w=5 l=0.35 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ VSG near 1.2 V at ss_cold, leaves the mirror devices about 70 mV above VDSAT
XMBS vcas vring vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=4 nf=1 ad=0.61 as=0.61 pd=4.78 ps=4.78 $ about 30 uA; vcas settles within 0.05 % of f by 12 ns after enable at ss_hot

* NMOS mirror
* Its gates set most of the bias start, because the PMOS mirror's output charges
* them. 160/2 started the ring in 8.72 ns at ss_hot and 120/1.5 gave 0.5 dB more
* phase noise at ff_cold than this size.
XMND ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=140 l=1.75 nf=8 ad=40.6 as=40.6 pd=280.58 ps=280.58 $ flicker noise against start-up, -85.4 dBc/Hz at ff_cold and 7.0 ns at ss_hot on the drawn core on vring
XMNM vbp ngate vss vss sky130_fd_pr__nfet_01v8 w=140 l=1.75 nf=8 ad=40.6 as=40.6 pd=280.58 ps=280.58 $ same as XMND, one to one; its drain follows vring; W/L = 80, 8 mV above VDSAT at ss_cold on vring

* vbp diode
XMPB vbp vbp vring vring sky130_fd_pr__pfet_01v8 w=28 l=0.28 nf=4 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ L and current density of the ring loads, which mirror it two to one

* standby keeper
* While en is low a few microamperes hold the chain just above threshold, so vbp
* rests near vring - |VTP| and moves only by the loads' overdrive at enable. The
* keeper's current also sets how far the NMOS mirror's gates must still be charged.
XMK pgate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 9 uA, starts the ring 0.86 ns sooner at ss_hot than 0.42/8 for 1.7 times the standby current
.ends vtoi
