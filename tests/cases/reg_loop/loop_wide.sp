* shunt loop of known margins, wide margin
* The amplifier's output a is a 300 kOhm node with a series RC zero, like the
* regulator's, and two buffered RC poles stand for its parasitic poles. A 1 GHz
* current stands for the ring's ripple in both runs.
.param gma=0.6m ro=300k rz=37k cz=0.25p ca=20f tp1=0.3n tp2=0.2n gsh=1.2m c=75p g=3m step=0

* vring
Cv vr 0 {c}
Rv vr 0 {1/g}
Iring vr 0 SIN(0 0.5m 1.03G)

* amplifier into a high-impedance node
Gamp 0 a vr 0 {gma}
Ro a 0 {ro}
Ca a 0 {ca}
Rz a z {rz}
Cz z 0 {cz}

* parasitic poles
E1 p1in 0 a 0 1
R1 p1in p1 1k
C1 p1 0 {tp1/1k}
E2 p2in 0 p1 0 1
R2 p2in p2 1k
C2 p2 0 {tp2/1k}

* shunt, with a probe of its current
Vshunt vr sh 0
Gshunt sh 0 p2 0 {gsh}

* injected step with a 100 ps edge, and its probe
Vinj vr ij 0
Iinj ij 0 PWL(0 0 16n 0 16.1n {step})

.options method=gear interp
.tran 5p 40n
.control
set wr_singlescale
set wr_vecnames
run
wrdata plain.dat i(vshunt) i(vinj)
alterparam step=50u
reset
run
wrdata step.dat i(vshunt) i(vinj)
.endc
.end
