* Ring to CMOS clock converter

* Self-biased amplifier with complementary inputs
* ina drives the output branch and inb the bias branch. Two copies with swapped
* inputs share one bias node. The clamps pull out high (pu low) or low (pd high)
* while the converter is disabled.
* The NMOS inputs have no tail. On vring at ss_cold (about 1.5 V) a PMOS and an
* NMOS tail on one bias node need nearly the whole rail in threshold alone, and
* the outputs then swung only 0.46 to 1.0 V, so clk stopped. The PMOS tail alone
* keeps the decision at the ring's low crossing level, where the PMOS inputs work.
.subckt cmos_conv_amp vdd vss en enb ina inb pu pd bias sp sn out

* enable switches
XMPE tp enb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide, its drop is headroom lost at ss_cold
XMNE sn en vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, its drop is headroom lost at ss_cold

* self-biased tail
XMPT sp bias tp vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=12 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ wide, so the input devices and not the tail set the slew at ss_cold

* bias branch
XMPB bias inb sp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input contract of the ring loads
XMNB bias inb sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input contract of the ring loads

* output branch
XMPO out ina sp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input contract of the ring loads
XMNO out ina sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input contract of the ring loads

* disable clamps
XMPC out pu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, only holds a node
XMNC out pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, only holds a node
.ends cmos_conv_amp

.subckt cmos_conv vdd vring vss en inp inn out

* enable inverter
XMPEN enb en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives about 100 fF of switch gates within 0.3 ns
XMNEN enb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives about 100 fF of switch gates within 0.3 ns

* amplifiers with swapped inputs
* Each ring output sees one output branch and one bias branch, so outp and outn
* carry equal loads and both clock edges pass through the same devices.
Xamp1 vring vss en enb inp inn en vss bias sp1 sn1 side1 cmos_conv_amp
Xamp2 vring vss en enb inn inp vdd enb bias sp2 sn2 side2 cmos_conv_amp

* bias hold
* Filter the shared bias node, so that it settles at the average input level
* instead of following the low common mode at every crossing. A bias that moves
* within the cycle delays every edge by a different amount.
XCBP vring bias vring vring sky130_fd_pr__pfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 170 fF of gate
XCBN vss bias vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 170 fF of gate

* restoring inverters
XMPA1 rail1 side1 vring vring sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ small, the amplifier output also drives 10 fF of wire
XMNA1 rail1 side1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.43 as=0.43 pd=3.58 ps=3.58 $ small, the amplifier output also drives 10 fF of wire
XMPA2 rail2 side2 vring vring sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ small, the amplifier output also drives 10 fF of wire
XMNA2 rail2 side2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.43 as=0.43 pd=3.58 ps=3.58 $ small, the amplifier output also drives 10 fF of wire

* first cross-coupled pair
* Each amplifier makes one early and one late edge per cycle. The pairs pull the
* two rails together, so that clk follows their crossing and not rail1 alone.
* This pair is weak, so that the slow amplifier outputs still flip it at ss_cold.
XMPX1 rail2 rail1 vring vring sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ a quarter of the restoring inverter
XMNX1 rail2 rail1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a quarter of the restoring inverter
XMPX2 rail1 rail2 vring vring sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ a quarter of the restoring inverter
XMNX2 rail1 rail2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a quarter of the restoring inverter

* predrivers
* Their inputs swing to vring only, so a PMOS whose input rests high keeps
* vdd - vring of gate drive. At ff_hot it passes about 3 uA at the regulator's
* 0.21 V of dropout.
XMPB1 pre1 rail1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fanout of three into the clk driver
XMNB1 pre1 rail1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as wide as the PMOS, so that the threshold sits near the middle of rail1's 0 to vring swing
XMPB2 pre2 rail2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches the load on rail1
XMNB2 pre2 rail2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XMNB1

* second cross-coupled pair
XMPY1 pre2 pre1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the predriver
XMNY1 pre2 pre1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ half the predriver
XMPY2 pre1 pre2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the predriver
XMNY2 pre1 pre2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ half the predriver

* clk driver
XMPD out pre1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 50 fF and the divider, edges near 60 ps
XMND out pre1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 50 fF and the divider, edges near 60 ps
XMPD2 spare pre2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches the load on pre1
XMND2 spare pre2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the load on pre1

* estimated wire loads
Cside1 side1 vss 10f
Cside2 side2 vss 10f
Crail1 rail1 vss 10f
Crail2 rail2 vss 10f
Cpre1 pre1 vss 10f
Cpre2 pre2 vss 10f
.ends cmos_conv
