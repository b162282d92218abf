* nutile_cmos2cml_1: CMOS -> CML output driver.
* A/AN are the flip-flop's complementary outputs (Q/Q_N). Full-swing gates steer the whole
* tail (18 units of the BIAS mirror = 6x IREF) into one rppd load: swing = Itail * RL.
* Wide switches keep the tail drain high enough at ss for the tail to stay saturated.
* A high -> OUTP high.
.subckt nutile_cmos2cml_1 A AN OUTP OUTN BIAS VDD VSS
MN1 OUTN A TAIL VSS sg13_lv_nmos w=4.00u l=0.13u
MN2 OUTP AN TAIL VSS sg13_lv_nmos w=4.00u l=0.13u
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
RLP VDD OUTP VSS rppd w=1.00u l=3.60u
RLN VDD OUTN VSS rppd w=1.00u l=3.60u
.ends nutile_cmos2cml_1
