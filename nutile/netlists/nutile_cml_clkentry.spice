* nutile_cml_clkentry: CML clock in, CMOS clock out for the column's 8 flip-flop CLK pins
* (~8 x 4 fF + ~15 fF Metal2 wire, see nutile/column/spec.py). Same 5-transistor front end as
* nutile_cml2cmos_1 scaled 1.5x (18-unit = 6x IREF tail), then two inverters (fanout ~4) whose
* p/n ratios set the CLK duty near 50 % at 2.5 GHz at tt and ss.
* CKP high -> CLK high.
.subckt nutile_cml_clkentry CKP CKN CLK BIAS VDD VSS
MN1 X CKP TAIL VSS sg13_lv_nmos w=6.00u l=0.13u
MN2 Y CKN TAIL VSS sg13_lv_nmos w=6.00u l=0.13u
MP1 X X VDD VDD sg13_lv_pmos w=6.00u l=0.13u
MP2 Y X VDD VDD sg13_lv_pmos w=6.00u l=0.13u
MN3 YB Y VSS VSS sg13_lv_nmos w=1.00u l=0.13u
MP3 YB Y VDD VDD sg13_lv_pmos w=2.00u l=0.13u
MN4 CLK YB VSS VSS sg13_lv_nmos w=4.00u l=0.13u
MP4 CLK YB VDD VDD sg13_lv_pmos w=6.00u l=0.13u
MT1 TAIL BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MT2 TAIL BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MT3 TAIL BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MT4 TAIL BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MT5 TAIL BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MT6 TAIL BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MT7 TAIL BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MT8 TAIL BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MT9 TAIL BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MT10 TAIL BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MT11 TAIL BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MT12 TAIL BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MT13 TAIL BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MT14 TAIL BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MT15 TAIL BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MT16 TAIL BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MT17 TAIL BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MT18 TAIL BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
.ends nutile_cml_clkentry
