* nutile_cml_clkentry: CML clock in, CMOS clock out; its CLK drives only nutile_clkdrv_20's input
* (inv_4 sizes), which drives the column's CLK (nutile/column/spec.py: CLK_LOAD).
* The two stages of nutile_cml2cmos_1 (docs/slice-spec.md, "Converters"): stage 1 nMOS pair
* MN1/MN2 (3u) on rppd loads RL1/RL2 (2.7 kohm each: w=0.5u l=5.2u), tail 9 units = 3x IREF
* (150 uA), internal swing ~ 400 mV; stage 2 nMOS pair MN3/MN4 on the pMOS mirror MP1/MP2 (3u: a
* wider mirror keeps Y's rise as quick at ss as at tt), 6 units (100 uA); then two inverters
* (1u/2.8u, whose ratio centres the clock duty between tt and ss; 4u/6u) into the clock driver.
* CKP high -> CLK high.
.subckt nutile_cml_clkentry CKP CKN CLK BIAS VDD VSS
MN1 S1N CKP TAIL1 VSS sg13_lv_nmos w=3.00u l=0.13u
MN2 S1P CKN TAIL1 VSS sg13_lv_nmos w=3.00u l=0.13u
RL1 VDD S1N VSS rppd w=0.50u l=5.20u
RL2 VDD S1P VSS rppd w=0.50u l=5.20u
MT1 TAIL1 BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MT2 TAIL1 BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MT3 TAIL1 BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MT4 TAIL1 BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MT5 TAIL1 BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MT6 TAIL1 BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MT7 TAIL1 BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MT8 TAIL1 BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MT9 TAIL1 BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MN3 X S1P TAIL2 VSS sg13_lv_nmos w=2.00u l=0.13u
MN4 Y S1N TAIL2 VSS sg13_lv_nmos w=2.00u l=0.13u
MP1 X X VDD VDD sg13_lv_pmos w=3.00u l=0.13u
MP2 Y X VDD VDD sg13_lv_pmos w=3.00u l=0.13u
MT10 TAIL2 BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MT11 TAIL2 BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MT12 TAIL2 BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MT13 TAIL2 BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MT14 TAIL2 BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MT15 TAIL2 BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MN5 YB Y VSS VSS sg13_lv_nmos w=1.00u l=0.13u
MP5 YB Y VDD VDD sg13_lv_pmos w=2.80u l=0.13u
MN6 CLK YB VSS VSS sg13_lv_nmos w=4.00u l=0.13u
MP6 CLK YB VDD VDD sg13_lv_pmos w=6.00u l=0.13u
.ends nutile_cml_clkentry
