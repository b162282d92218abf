* nutile_cml2cmos_1: CML -> CMOS data converter.
* NMOS pair with PMOS current-mirror load (5-transistor amplifier): it converts the small
* differential input to one single-ended node with gain ~gm*ro (no resistor, small area), and
* its output rests near VDD-VSG(p), close to the inverter trip point, so two inverters restore
* full CMOS levels. Tail = 12 units = 4x IREF from BIAS. INP high -> OUT high.
.subckt nutile_cml2cmos_1 INP INN OUT BIAS VDD VSS
MN1 X INP TAIL VSS sg13_lv_nmos w=4.00u l=0.13u
MN2 Y INN TAIL VSS sg13_lv_nmos w=4.00u l=0.13u
MP1 X X VDD VDD sg13_lv_pmos w=4.00u l=0.13u
MP2 Y X VDD VDD sg13_lv_pmos w=4.00u l=0.13u
MN3 YB Y VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP3 YB Y VDD VDD sg13_lv_pmos w=1.50u l=0.13u
MN4 OUT YB VSS VSS sg13_lv_nmos w=1.00u l=0.13u
MP4 OUT YB VDD VDD sg13_lv_pmos w=2.00u l=0.13u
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
.ends nutile_cml2cmos_1
