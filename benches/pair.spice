pair drain capacitance imbalance
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt

* input pair bias
vsupply vdd 0 {vdd}
vpmos_source pmos_source 0 {vdd-0.35}
vpmos_gate pmos_gate 0 0.3

* each drain is measured on its own copy of the cell so that one ac run serves both
vpmos_da1 pmos_da1 0 0.4 ac 1
vpmos_db1 pmos_db1 0 0.4
xpmos1 pmos_gate pmos_gate pmos_da1 pmos_db1 pmos_source vdd pair_pmos

vpmos_da2 pmos_da2 0 0.4
vpmos_db2 pmos_db2 0 0.4 ac 1
xpmos2 pmos_gate pmos_gate pmos_da2 pmos_db2 pmos_source vdd pair_pmos

* load pair bias
vnmos_gate nmos_gate 0 0.45

vnmos_da1 nmos_da1 0 0.5 ac 1
vnmos_db1 nmos_db1 0 0.5
xnmos1 nmos_gate nmos_gate nmos_da1 nmos_db1 0 0 pair_nmos

vnmos_da2 nmos_da2 0 0.5
vnmos_db2 nmos_db2 0 0.5 ac 1
xnmos2 nmos_gate nmos_gate nmos_da2 nmos_db2 0 0 pair_nmos

.include pair.control
.end
