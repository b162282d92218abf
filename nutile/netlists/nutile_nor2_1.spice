* nutile_nor2_1: 2-input NOR, drive 1.
* Series pMOS at 0.88 um each (the widest one-finger pMOS; the stack is the slow edge, as in the
* kit's nor2_1), parallel nMOS at inv_1's 0.64 um. A is the input nearer the output (MP0 on Y).
.subckt nutile_nor2_1 A B Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN1 Y B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP0 Y A p1 VDD sg13_lv_pmos w=0.88u l=0.13u
MP1 p1 B VDD VDD sg13_lv_pmos w=0.88u l=0.13u
.ends
