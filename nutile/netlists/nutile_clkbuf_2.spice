* nutile_clkbuf_2: clock buffer, drive 2. A small first stage (inv_1 sizes / 2 keeps the CLK pin
* light) and an inv_2 second stage; balanced pMOS/nMOS ratio in both for equal rise and fall delay.
.subckt nutile_clkbuf_2 A X VDD VSS
MN0 xb A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP0 xb A VDD VDD sg13_lv_pmos w=0.58u l=0.13u
MN1 X xb VSS VSS sg13_lv_nmos w=1.28u l=0.13u
MP1 X xb VDD VDD sg13_lv_pmos w=1.76u l=0.13u
.ends
