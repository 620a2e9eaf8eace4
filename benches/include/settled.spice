* Kahlift settled start

* Start from the operating point at full supply
* Every supply, the reference and the bias start at their levels with reset held,
* VOUT a little below the trip, and each top plate where an idle cycle leaves it
* (BOTA low, BOTB high in reset). The post script checks that the operating point
* converged and that each node below began where it is set.
.param settled=1 t_ramp=0.2u t_clock=0.2u t_bias=0.1u ibias_level=2u t_release=0.5u vout_start=4.93
.ic v(vout)={vout_start} v(xdut.xpump.topa)={vdd} v(xdut.xpump.topb)={vout_start}
