bukit-clock core alone at vctrl 1.3 V
.include ../spice/vco_core.spice
.param vdd=1.8 vctrl=1.3

* supply, ring rail, control and enable through real source impedances
* vring stands at the regulator's level, 8/9 of vdd.
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.5
Vring vring_source 0 {vdd * 8 / 9}
Rring vring_source vring 0.5
Vground vss 0 0
Vcontrol vctrl_source 0 {vctrl}
Rcontrol vctrl_source vctrl 1k
Venable en_source 0 PWL(0 0 0.2n 0 0.3n {vdd})
Renable en_source en 100

Xdut vdd vring vss en vctrl ngate outp outn vco_core

* replica load on ngate
* The regulator's feed replica hangs a third of the NMOS mirror's gate on ngate.
XLR vss ngate vss vss sky130_fd_pr__nfet_01v8 w=46.8 l=1.75 nf=3 ad=4.52 as=4.52 pd=33.4 ps=33.4

* converter input load on each output
* Each output sees the converter's two NMOS gates of 1/0.15 and two PMOS gates of 2/0.15.
XLPN1 vss outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPN2 vss outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPP1 vring outp vring vring sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPP2 vring outp vring vring sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNN1 vss outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNN2 vss outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNP1 vring outn vring vring sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNP2 vring outn vring vring sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire to the converter
Cwirep outp vss 5f
Cwiren outn vss 5f

.options method=gear
.save v(outp) v(outn)
.tran 2p 20n

.control
set wr_singlescale
set wr_vecnames
run
wrdata core.dat v(outp) v(outn)
rusage time
.endc
.end
