* extracted_small.spice : hand-written extracted netlist for the wiring sum
.subckt small p1 p2 VSS
X0 p1__a_1 g VSS VSS sg13_lv_nmos w=1u l=0.13u
Cw0 p1__a_1 VSS 2e-15
Cw1 p1__a_1 p2__b_7 3.5e-15
Cw2 p1 x1__c_2 500a
Cw3 p1__a_1 p1__b_4 9f
Cw4 p2__b_7 VSS 1.25f
R0 p1__a_1 p1__b_4 12.5
.ends small
