* ==============================================================================
* passives.sp: lumped coil and line models
* ==============================================================================
* These are the only ideal elements of the IP. Each coil is an inductor with a
* series resistor (Q = 109 alone at 60 GHz) and a parallel resistor (Q = 17.4
* alone), so Q is 15 at 60 GHz and falls to about 10 at 5.8 GHz as a spiral's does.

* ------------------------------------------------------------------------------
* Coil, Q = 15 at 60 GHz
* ------------------------------------------------------------------------------
.subckt coil a b l=100p
.param wq    = '2*3.14159265*60e9*l'
l1 a n1 {l}
rs n1 b {wq/109}
rp a  b {wq*17.4}
.ends coil

* ------------------------------------------------------------------------------
* Line, three lumped pi sections
* ------------------------------------------------------------------------------
* l and c are the whole line's inductance and capacitance. Each section's
* inductor is a coil with the same losses, and the shunt capacitors return to
* the gnd pin, which every instance ties to its cell's ground.
.subckt line a b gnd l=100p c=20f
c1 a  gnd {c/6}
x1 a  n1  coil l={l/3}
c2 n1 gnd {c/3}
x2 n1 n2  coil l={l/3}
c3 n2 gnd {c/3}
x3 n2 b   coil l={l/3}
c4 b  gnd {c/6}
.ends line
