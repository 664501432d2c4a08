* Lumped inductor model
.subckt inductor plus minus inductance=1n quality=10
* series loss giving the quality factor at 2.45 GHz
Lmain plus loss {inductance}
Rloss loss minus {6.283185307*2.45e9*inductance/quality}
.ends inductor
