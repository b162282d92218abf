* nutile_inv_2: inverter, drive 2 (twice inv_1; folded into two fingers per row by the placer).
.subckt nutile_inv_2 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=1.28u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.76u l=0.13u
.ends
