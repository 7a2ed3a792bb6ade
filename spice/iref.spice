* IREF bias source, current into the generator
.subckt iref_src vdd iref vss current=2.9u
isource vdd iref {current}
rout vdd iref 10meg             $ output resistance of the on-chip bias source, estimate
.ends
