* nutile_cml_bias: the column's one current reference.
* IREF (an external precision current sunk into the pin) flows through three diode-connected
* unit devices (w=0.75u l=0.30u). Every tail is built of the same unit, one device per unit:
* this kit's MOS model is strongly width dependent (a w=18u device carries ~8x, not 6x, a
* w=3u one), so only equal unit widths mirror by count. A tail of n units = n/3 x IREF.
* RF + MC1/MC2 low-pass the BIAS line (tau ~ 0.3 ns) so that switching tails do not kick
* each other through the shared gate line.
.subckt nutile_cml_bias IREF BIAS VDD VSS
MREF1 IREF IREF VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MREF2 IREF IREF VSS VSS sg13_lv_nmos w=0.75u l=0.30u
MREF3 IREF IREF VSS VSS sg13_lv_nmos w=0.75u l=0.30u
RF IREF BIAS VSS rppd w=0.50u l=10.00u
MC1 VSS BIAS VSS VSS sg13_lv_nmos w=4.00u l=0.50u
MC2 VSS BIAS VSS VSS sg13_lv_nmos w=4.00u l=0.50u
.ends nutile_cml_bias
