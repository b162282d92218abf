* nutile_cml2cmos_1: CML -> CMOS data converter, two stages on the column's BIAS mirror
* (docs/slice-spec.md, "Converters"; the figures and their ranges in nutile/column/spec.py).
* Stage 1, the CML input stage: nMOS pair MN1/MN2 on rppd loads RL1/RL2 (2.7 kohm each: w=0.5u
* l=5.2u, 10.4 squares at the kit's 260 ohm/sq), tail TAIL1 = 9 units = 3x IREF (150 uA): a
* limiting amplifier, internal swing = tail x load ~ 400 mV single-ended on S1N/S1P, common mode
* VDD - swing/2. Stage 2, the conversion to one node: nMOS pair MN3/MN4 on the pMOS mirror MP1/MP2
* (tail TAIL2 = 6 units, 100 uA); Y rests near the trip point of MN5/MP5, whose 0.7u/1.5u centre
* the duty at tt and ss after extraction; MN6/MP6 drive the flip-flop's D.
* INP high -> S1P high -> Y high -> OUT high.
.subckt nutile_cml2cmos_1 INP INN OUT BIAS VDD VSS
MN1 S1N INP TAIL1 VSS sg13_lv_nmos w=2.00u l=0.13u
MN2 S1P INN TAIL1 VSS sg13_lv_nmos w=2.00u l=0.13u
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
MP1 X X VDD VDD sg13_lv_pmos w=2.00u l=0.13u
MP2 Y X VDD VDD sg13_lv_pmos w=2.00u l=0.13u
MT10 TAIL2 BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MT11 TAIL2 BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MT12 TAIL2 BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MT13 TAIL2 BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MT14 TAIL2 BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MT15 TAIL2 BIAS VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MN5 YB Y VSS VSS sg13_lv_nmos w=0.70u l=0.13u
MP5 YB Y VDD VDD sg13_lv_pmos w=1.50u l=0.13u
MN6 OUT YB VSS VSS sg13_lv_nmos w=1.00u l=0.13u
MP6 OUT YB VDD VDD sg13_lv_pmos w=2.00u l=0.13u
.ends nutile_cml2cmos_1
