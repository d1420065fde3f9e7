bukit-clock bias headroom at vctrl 1.3 V
.include ../spice/bukit_clock.spice
.param vdd=1.8

Vsupply vdd 0 {vdd}
Vground vss 0 0
Vcontrol vctrl 0 1.3
* the operating point takes the DC value, the transient the PWL from 0 V
Venable en_source 0 DC {vdd} PWL(0 0 0.2n 0 0.3n {vdd})
Renable en_source en 100

Xdut vdd vss en vctrl clk clk_div8 bukit_clock
Cclk clk vss 50f

.control
op
let deg_margin = @m.xdut.xcore.xbias.xmd.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xbias.xmd.msky130_fd_pr__nfet_01v8[vdsat]
let mirror_margin = @m.xdut.xcore.xbias.xmnm.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xbias.xmnm.msky130_fd_pr__nfet_01v8[vdsat]
let load_vdsat = abs(@m.xdut.xcore.xring.xstage1.xmpp.msky130_fd_pr__pfet_01v8[vdsat])
let vdd_now = v(vdd)
let headroom_deg_mv = 1000 * deg_margin
let headroom_mirror_mv = 1000 * mirror_margin
print headroom_deg_mv headroom_mirror_mv
echo "load_vdsat_v = $&load_vdsat"
echo "supply_v = $&vdd_now"
set wr_singlescale
set wr_vecnames
tran 2p 20n
wrdata headroom.dat v(xdut.xcore.xring.ring1p)
rusage time
.endc
.end
