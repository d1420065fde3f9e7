* TSPC divide-by-8

* TSPC divide-by-2 stage
* The flip-flop samples its own inverted output on the rising clk edge. It needs
* no reset, because every state of its dynamic nodes falls into the divide-by-2
* cycle within a few clk periods.
.subckt tspc_div2 vdd vss clk out

* precharged input stage
XMP1 mid d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the NMOS
XMP2 x clk mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the NMOS
XMN1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small, so d is lightly loaded

* evaluate stage
XMP3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ precharges y within half a clk period
XMN2 y x foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ discharges y within half a clk period
XMN3 foot clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ discharges y within half a clk period

* output latch
XMP4 d y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the feedback and the buffer
XMN4 d clk tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, drives the feedback and the buffer
XMN5 tail y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, drives the feedback and the buffer

* keepers
* Weak keepers hold x, y and d, because the later stages see half periods of
* 100 ns at a 20 MHz clk and leak at ff and 85 C. The x keeper acts only while
* clk is high, so that it never fights the input stage.
XMKX1 x y hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, slower than the evaluation of y
XMKX2 hold clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, only a switch
XMKY y d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so the evaluate stage overrides it
XMKP d out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so the output latch overrides it
XMKN d out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so the output latch overrides it

* output buffer
XMPO out d vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ drives the next stage's clk
XMNO out d vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ drives the next stage's clk
.ends tspc_div2

* Fast TSPC divide-by-2 stage
* The same flip-flop without keepers, for the first stage. Its half periods are
* at most 25 ns, which its dynamic nodes hold at every corner.
.subckt tspc_div2_fast vdd vss clk out

* precharged input stage
XMP1 mid d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the NMOS
XMP2 x clk mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the NMOS
XMN1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small, so d is lightly loaded

* evaluate stage
XMP3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ precharges y within half a clk period
XMN2 y x foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ discharges y within half a clk period
XMN3 foot clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ discharges y within half a clk period

* output latch
XMP4 d y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the feedback and the buffer
XMN4 d clk tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, drives the feedback and the buffer
XMN5 tail y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, drives the feedback and the buffer

* output buffer
XMPO out d vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ drives the next stage's clk
XMNO out d vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ drives the next stage's clk
.ends tspc_div2_fast

.subckt tspc_div8 vdd vss clk div8

* three stages in cascade
Xstage1 vdd vss clk div2 tspc_div2_fast
Xstage2 vdd vss div2 div4 tspc_div2
Xstage3 vdd vss div4 div8 tspc_div2

* estimated wire loads
Cdiv2 div2 vss 5f
Cdiv4 div4 vss 5f
.ends tspc_div8
