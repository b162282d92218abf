* nutile_inv_1: inverter, drive 1.
* nMOS 0.64 um, pMOS 0.88 um: each is one finger on the row template (widest finger 0.96 / 0.88 um),
* pMOS/nMOS = 1.375 for near-equal rise and fall; about 85 % of the kit inv_1's drive (0.74 / 1.12 um).
.subckt nutile_inv_1 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=0.88u l=0.13u
.ends
