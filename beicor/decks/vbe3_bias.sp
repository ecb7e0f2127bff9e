* Vbe3 at its own bias: I_P from a 1:8 PTAT pair on an rhigh R1, with a behavioural loop
* This deck characterises npn13G2 for the ratio script; it is no part of the product circuit.
* One Q1 unit at 1/20 of I_P and one Q2 unit at 1/160, as in the core. Node a carries seven
* dummy collectors, so that Q1's unit and Q2's unit lose the same share of their current to
* the substrate, as the core's dummy collectors on node a arrange.
{header}
.param r1len={r1_length}
bia 0 a i={{v(ctl)*1e-6/20}}
bib 0 b i={{v(ctl)*1e-6}}
bsink n2 0 i={{v(ctl)*1e-6*159/160}}
bi3 0 c3 i={{v(ctl)*1e-6/8}}
xq1 a a 0 0 npn13G2 selft=0
xdummy1 a a a 0 npn13G2 selft=0
xdummy2 a a a 0 npn13G2 selft=0
xdummy3 a a a 0 npn13G2 selft=0
xdummy4 a a a 0 npn13G2 selft=0
xdummy5 a a a 0 npn13G2 selft=0
xdummy6 a a a 0 npn13G2 selft=0
xdummy7 a a a 0 npn13G2 selft=0
xq2 n2 n2 0 0 npn13G2 selft=0
xr1 b n2 0 rhigh w=4u l={{r1len}}
xq3 c3 c3 0 0 npn13G2 selft=0
ectl ctl 0 vol={{max(0.001, min(5, 0.2 - 1e4*(v(b)-v(a))))}}
.nodeset v(ctl)=0.2
.control
dc temp -20 100 1
let dvbe = v(a) - v(n2)
wrdata vbe3.txt v(c3) dvbe
.endc
.end
