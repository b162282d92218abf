* nutile_inv_4: inverter, drive 4 (four times inv_1; four fingers per row).
.subckt nutile_inv_4 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=2.56u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=3.52u l=0.13u
.ends
