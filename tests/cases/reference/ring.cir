* CI reference run, part 1 of 4: an 11-stage ring of the kit's sg13_lv_nmos and sg13_lv_pmos
* at tt, 1.20 V, 25 C.  Fixed: its circuit and analysis never change, so that its CPU
* seconds measure the machine, not the project (docs/ci.md, "The reference run").
.lib cornerMOSlv.lib mos_tt
.param wn=0.5u wp=1.0u l=0.13u
.subckt inv a y vdd vss
Xp y a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1
Xn y a vss vss sg13_lv_nmos w={wn} l={l} ng=1
.ends
Vdd vdd 0 1.2
X1 n1 n2 vdd 0 inv
X2 n2 n3 vdd 0 inv
X3 n3 n4 vdd 0 inv
X4 n4 n5 vdd 0 inv
X5 n5 n6 vdd 0 inv
X6 n6 n7 vdd 0 inv
X7 n7 n8 vdd 0 inv
X8 n8 n9 vdd 0 inv
X9 n9 n10 vdd 0 inv
X10 n10 n11 vdd 0 inv
X11 n11 n1 vdd 0 inv
C1 n1 0 2f
.ic v(n1)=0 v(n2)=1.2
.temp 25
.control
tran 1p 16n uic
meas tran period trig v(n1) val=0.6 rise=5 targ v(n1) val=0.6 rise=6
echo "reference ring period $&period"
.endc
.end
