* Board side of the LNA pins

* Each of vdd, vss and rfout crosses a bond wire and pin of lpin and 0.1 ohm. vss_rf has no
* entry because its bond wire is Ls inside lna_top, and rfin reaches Lg directly.
.subckt package vdd vss rfout vdd_board rfout_board ground lpin=1n
.param lwire={max(lpin, 1e-15)}
lvdd vdd_board vdd_wire {lwire}
rvdd vdd_wire vdd 0.1
lvss ground vss_wire {lwire}
rvss vss_wire vss 0.1
lrfout rfout rfout_wire {lwire}
rrfout rfout_wire rfout_board 0.1
.ends package
