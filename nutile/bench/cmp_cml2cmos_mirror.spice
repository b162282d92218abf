* cmp_cml2cmos_mirror: the mirror-loaded CML-to-CMOS converter that was nutile_cml2cmos_1 until the
* resistor-loaded two-stage converter replaced it (git history: nutile/netlists/nutile_cml2cmos_1.spice
* at 1f8a428), kept only as the comparison design of nutile.bench.cml_compare
* (reports/converters.md). Not a library cell: no LEF, no Liberty, not in the column, not signed off.
* NMOS pair with a PMOS current-mirror load (5-transistor amplifier) into one node, two inverters;
* tail 12 units = 4x IREF. INP high -> OUT high.
.subckt cmp_cml2cmos_mirror INP INN OUT BIAS VDD VSS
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
.ends cmp_cml2cmos_mirror
