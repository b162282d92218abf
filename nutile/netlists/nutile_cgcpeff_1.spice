* nutile_cgcpeff_1: clock-gated conditional-pulse-enhancement flip-flop (CGCPEFF), SG13G2 LV devices, 1.2 V.
* Rebuilt from the prose of the source paper (figures not available); see docs/cgcpeff.md for the
* net list, the choices the prose leaves open and the measured effect of each size.
* Ports: D CLK ENABLE Q QN VDD VSS.  ENABLE=1 stops the internal clock (no capture).
* Internal nets: CKB = NOR(CLK, ENABLE); Z = pulse node; X = conditional-discharge node;
*   QI = storage node (true polarity), QBI = its inverse (the paper's Qbar feedback).
* Sizes: LV min L is 0.13u; the engine's min W is 0.30u. Unless stated, L = 0.13u for speed.
.subckt nutile_cgcpeff_1 D CLK ENABLE Q QN VDD VSS
* --- I1: NOR replacing the pulse inverter; its fall delay after CLK rises sets the pulse width.
* Series pMOS 0.90u each: pull-up only matters for recharging CKB in the low clock phase.
* Pull-down nMOS at 0.30u/0.26u: deliberately slow, it is the delay element that makes the pulse
* wide enough for the 3-high X stack with a weak (VDD-Vtn) gate on MN1 at the ss corner.
MI1P_A ni1 CLK VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MI1P_B CK0 ENABLE ni1 VDD sg13_lv_pmos w=0.90u l=0.13u
MI1N_A CK0 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.26u
MI1N_B CK0 ENABLE VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MD1N CK1 CK0 VSS VSS sg13_lv_nmos w=0.30u l=0.50u
MD1P CK1 CK0 VDD VDD sg13_lv_pmos w=0.30u l=0.50u
MD2N CKB CK1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MD2P CKB CK1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
* --- pulse generator: n-type pass-transistor AND of CLK and CKB; Z = weak 1 only while both high.
* MN3 (gate CLK) passes CKB, so it is MN3 that pulls Z back to 0 when CKB falls; MN2 (gate CKB)
* passes CLK and holds Z at 0 in the low clock phase. 0.50u: Z load is only MN1+MN6 gates + MP3.
MN2 Z CKB CLK VSS sg13_lv_nmos w=0.50u l=0.13u
MN3 Z CLK CKB VSS sg13_lv_nmos w=0.80u l=0.13u
* --- P3: pulse enhancement, pulls Z to full VDD while X is low (data rising). 0.40u is enough
* to lift the small Z node within the pulse without holding it up long after CKB falls.
MP3 Z X VDD VDD sg13_lv_pmos w=0.50u l=0.13u
* --- X node: always-on weak pull-up (pseudo-nMOS keeper); the stack must win by a wide margin,
* so MP1 is minimum W at the longest allowed L (0.50u).
MP1 X Z VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* 3-high discharge stack X - MN4(D) - MN5(QBI) - MN1(Z) - VSS, 0.80u each (widest unfolded):
* MN1 has the weak VDD-Vtn gate until MP3 helps, so the stack is made as strong as one finger allows.
MN4 X D n45 VSS sg13_lv_nmos w=1.20u l=0.13u
MN5 n45 QBI n1 VSS sg13_lv_nmos w=1.20u l=0.13u
MN1 n1 Z VSS VSS sg13_lv_nmos w=1.20u l=0.13u
* --- storage node QI: MP2 sets it (X low), MN6 passes D=0 into it during the pulse.
MP2 QI X VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MN6 QI Z D VSS sg13_lv_nmos w=1.60u l=0.13u
* --- I2: QI -> QBI (feeds MN5 and the keeper); I3: weak keeper QBI -> QI, long L so MP2/MN6 win.
MI2N QBI QI VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MI2P QBI QI VDD VDD sg13_lv_pmos w=0.60u l=0.13u
MI3N QI QBI nk VSS sg13_lv_nmos w=0.30u l=0.30u
MK1N nk X VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MI3P QI QBI pk VDD sg13_lv_pmos w=0.30u l=0.30u
MK1P pk Z VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* --- output buffers (drive like the kit's _1 cells: n 0.74u, p 1.12u -> folded in 2 fingers).
MI4N Q QBI VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MI4P Q QBI VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MI5N QN Q VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MI5P QN Q VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends nutile_cgcpeff_1
