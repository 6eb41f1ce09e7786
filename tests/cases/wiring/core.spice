* hand-written excerpt in the form of an extracted core, for the wiring tests
.subckt dummy IN EN
Cw1 IN VSS 100f
.ends dummy
.subckt tia_core IN EN AP AN VBCB VBN VCC VSS
X7 IN VBN srp VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u
Cw1 IN VSS 4.0e-15
Cw2 EN VSS 3f
Cw3 EN IN 1.5e-15
Cw4 IN cp 0.5f
Cw5 EN cn 2.5e-15
Cw6 cp cn 9f
.ends tia_core
