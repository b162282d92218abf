* nutile_nand2_1: 2-input NAND, drive 1.
* Series nMOS at 0.84 um each (stack of two ~ one 0.42 um device, about inv_1's pull-down with the
* stack effect); parallel pMOS at inv_1's 0.88 um. A is the input nearer the output (MN0 on Y).
.subckt nutile_nand2_1 A B Y VDD VSS
MN0 Y A n1 VSS sg13_lv_nmos w=0.84u l=0.13u
MN1 n1 B VSS VSS sg13_lv_nmos w=0.84u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=0.88u l=0.13u
MP1 Y B VDD VDD sg13_lv_pmos w=0.88u l=0.13u
.ends
