* Bootstrapped switched capacitor bank on the input match

.subckt bank_in top bot en vsd vdd vss pwell deep

* series MIMs, 1.8 pF each for about 0.9 pF on
* Top plates face the stack so that the larger bottom-plate parasitic lands on top and bot
* as a fixed load in both states (bot is an AC ground at the top level), not on the stack.
xctop drain top sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbot source bot sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* 300 um each for 7 ohm stack Ron at ss_hot, 40 fingers of 7.5 um
xmupper drain gate_upper middle pwell sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=40
+ ad=43.5 pd=311.6 as=45.68 ps=327.2
xmlower middle gate_lower source pwell sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=40
+ ad=45.68 pd=327.2 as=43.5 ps=311.6

* bootstrap, 64 fF sets the upper gate near the middle of its device swing (k under 0.5)
xcf drain gate_upper sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* bias, 93 kohm on the gates, 56 kohm on the stack, 186 kohm on the wells
* The stack resistors and the 1.8 pF MIMs set how fast the off stack reaches VDD/2 at
* power-up, so they are not made larger for Q.
* Each gate has its own resistor so that it floats with its own device under a large swing.
xrgateupper en gate_upper vss sky130_fd_pr__res_high_po w=0.35 l=100
xrgatelower en gate_lower vss sky130_fd_pr__res_high_po w=0.35 l=100
xrdrain vsd drain vss sky130_fd_pr__res_high_po w=0.35 l=60
xrmiddle vsd middle vss sky130_fd_pr__res_high_po w=0.35 l=60
xrsource vsd source vss sky130_fd_pr__res_high_po w=0.35 l=60
xrpwell pwell vss vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdeep vdd deep vss sky130_fd_pr__res_high_po w=0.35 l=200

.ends bank_in
