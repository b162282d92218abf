* nutile_clkdrv_20: the column's clock driver, drive 20 (20 x nutile_inv_1), the second row of the
* clock-entry slice: nutile_cml_clkentry's CLK in (A), the column's CLK trunk out (X).
* Two inverters: the first at inv_4 sizes is the clock entry's only load; the second (fanout 5)
* drives the CLK trunk and every flip-flop's CLK pin. Why a separate driver: the CGCPEFF's pulse
* window opens when CLK is high enough for MN2 to pass it, so a slow CLK edge shortens the window.
* With the clock entry's own 4u/6u output stage driving the N = 8 column (~70 fF of wire plus the
* flip-flop pins) the extracted column's eye at tt was 0.02 UI; the same extraction with that stage
* made 3x stronger gave 0.44 UI, the eye of N = 4 (docs/slice-spec.md). p/n 1.375 as nutile_inv_1.
.subckt nutile_clkdrv_20 A X VDD VSS
MN0 xb A VSS VSS sg13_lv_nmos w=2.56u l=0.13u
MP0 xb A VDD VDD sg13_lv_pmos w=3.52u l=0.13u
MN1 X xb VSS VSS sg13_lv_nmos w=12.80u l=0.13u
MP1 X xb VDD VDD sg13_lv_pmos w=17.60u l=0.13u
.ends nutile_clkdrv_20
