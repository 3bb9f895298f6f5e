.subckt fagel_bias_switch lin ref top e vss

* chain switch at ref, on with lin low, about 400 ohm at slow_cold against R2's 100 kohm chain
* its well sits on ref, the source, so the body does not raise its threshold
xpchain top lin ref ref sg13_lv_pmos w=10u l=0.13u ng=2

* chain pull-down to e, on with lin high, so R2's bases sit at their emitters and the group carries no current
xnpull top lin e vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends fagel_bias_switch
