* Kahlift rail integration setting

* Damp the trapezoidal rule in every rail run
* Plain trapezoidal steps ring a stack node left bare by an edge (a series-PMOS
* midpoint of phase_gen rang to -2.72 V in one 0.77 ns step), which shows a gate
* stress the circuit does not have. Gear stalls the rail at ff_hot. KLU is
* about 11 % faster than SPARSE here and breaks only .noise, which no rail run uses.
.option xmu=0.3 klu
