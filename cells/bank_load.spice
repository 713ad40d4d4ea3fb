* Bootstrapped switched capacitor bank on the load tank

.subckt bank_load top bot en vsd vdd vss pwell deep

* series MIMs, two units of 0.92 pF each side for about 0.95 pF on
* Top plates face the stack so that the larger bottom-plate parasitic lands on top and bot
* as a fixed load in both states (bot is an AC ground at the top level), not on the stack.
xctop drain top sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5 m=2
xcbot source bot sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5 m=2

* 400 um each for 5 ohm stack Ron at ss_hot, 50 fingers of 8 um
xmupper drain gate_upper middle pwell sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=50
+ ad=58.0 pd=414.5 as=60.32 ps=431.1
xmlower middle gate_lower source pwell sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=50
+ ad=60.32 pd=431.1 as=58.0 ps=414.5

* bootstrap, 133 fF sets the upper gate near the middle of its device swing (k under 0.5)
xcf drain gate_upper sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* bias as in bank_in, 56 kohm on the stack for the power-up settling
* Each gate has its own resistor so that it floats with its own device under a large swing.
xrgateupper en gate_upper vss sky130_fd_pr__res_high_po w=0.35 l=100
xrgatelower en gate_lower vss sky130_fd_pr__res_high_po w=0.35 l=100
xrdrain vsd drain vss sky130_fd_pr__res_high_po w=0.35 l=60
xrmiddle vsd middle vss sky130_fd_pr__res_high_po w=0.35 l=60
xrsource vsd source vss sky130_fd_pr__res_high_po w=0.35 l=60
xrpwell pwell vss vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdeep vdd deep vss sky130_fd_pr__res_high_po w=0.35 l=200

.ends bank_load
