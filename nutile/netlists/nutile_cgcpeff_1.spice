* nutile_cgcpeff_1: clock-gated conditional-pulse-enhancement flip-flop (CGCPEFF), SG13G2 LV, 1.2 V.
* Rebuilt from the prose of the source paper (its figures are not available); docs/cgcpeff.md lists
* the nets, the choices the prose leaves open and why each size is what it is.
* Ports: D CLK ENABLE Q QN VDD VSS.  ENABLE=1 stops the internal clock: nothing is captured.
* Internal nets: CK0 = NOR(CLK, ENABLE); CK1, CKB = CK0 delayed by two inverters (CKB is the
*   paper's I1 output); Z = pulse; X = conditional discharge node; QI = storage node (Q polarity);
*   QBI = its inverse (the paper's Qbar feedback); ni1, n45, n1, nk, pk = stack midpoints.
* LV devices: L = 0.13u (minimum) unless a device must be slow or weak; W >= 0.30u (engine minimum).
* SG13G2 LV: at 1.08 V (ss) an nMOS pass gate leaves Z at only ~0.58 V, so the pulse is weak and
* the sizes below were set by the ss corner (see the sizing section of docs/cgcpeff.md).
.subckt nutile_cgcpeff_1 D CLK ENABLE Q QN VDD VSS
* --- I1: NOR replacing the paper's pulse inverter; ENABLE=1 forces CK0 (and so CKB) low.
* Series pMOS 0.90u: they only recharge CK0 in the low clock phase, 3x a single nMOS to balance.
* MI1N_A 0.30u/0.50u: slow on purpose, it starts the pulse-width delay when CLK rises.
MI1P_A ni1 CLK VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MI1P_B CK0 ENABLE ni1 VDD sg13_lv_pmos w=0.90u l=0.13u
MI1N_A CK0 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.50u
MI1N_B CK0 ENABLE VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* --- delay chain ID1, ID2 (not in the paper): SG13G2 gates are too fast for one NOR to give a
* pulse long enough for the 3-high stack under a VDD-Vtn gate. ID1 minimum W at maximum L is
* the delay element; ID2 at 0.60u drives CKB hard so MN3 can pull Z down against MP3.
MD1N CK1 CK0 VSS VSS sg13_lv_nmos w=0.30u l=0.50u
MD1P CK1 CK0 VDD VDD sg13_lv_pmos w=0.30u l=0.50u
MD2N CKB CK1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MD2P CKB CK1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
* --- pulse generator: n-type pass-transistor AND; Z is a weak 1 only while CLK and CKB are both high.
* MN2 (gate CKB) passes CLK and holds Z low in the low clock phase: 0.50u, Z is a small node.
* MN3 (gate CLK) passes CKB, so it ends the pulse: 1.20u so it wins over MP3 and X recovers.
MN2 Z CKB CLK VSS sg13_lv_nmos w=0.50u l=0.13u
MN3 Z CLK CKB VSS sg13_lv_nmos w=1.20u l=0.13u
* --- P3: pulse enhancement, lifts Z from VDD-Vtn to VDD once X falls. Minimum W: Z carries only
* gate load, and a larger P3 holds Z up against MN3 after the pulse (X low, P1 off: lock-up).
MP3 Z X VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* --- P1: X pull-up gated by Z (open choice, see docs): full strength between pulses, weakened
* by the VDD-Vtn pulse and off once P3 lifts Z, so the stack has little to fight.
MP1 X Z VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* --- 3-high discharge stack X-MN4(D)-MN5(QBI)-MN1(Z)-VSS: 2.00u each (folded) because MN1's gate
* is only ~0.58 V at ss; at 0.80u X did not fall within the pulse at ss.
MN4 X D n45 VSS sg13_lv_nmos w=2.00u l=0.13u
MN5 n45 QBI n1 VSS sg13_lv_nmos w=2.00u l=0.13u
MN1 n1 Z VSS VSS sg13_lv_nmos w=2.00u l=0.13u
* --- storage node QI: MP2 (gate X) sets it; MN6 (gate Z) passes D=0 into it (open choice: the
* prose names no path for a falling Q). MP2 1.20u sets QI before X recovers; MN6 1.60u because
* its gate is the weak pulse (at 1.00u QI stopped at mid-rail at ss).
MP2 QI X VDD VDD sg13_lv_pmos w=1.20u l=0.13u
MN6 QI Z D VSS sg13_lv_nmos w=1.60u l=0.13u
* --- I2: QI -> QBI, p-strong (0.60/0.30) so QBI rises early when MN6 pulls QI down.
MI2N QBI QI VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MI2P QBI QI VDD VDD sg13_lv_pmos w=0.60u l=0.13u
* --- I3: keeper QBI -> QI, weak (0.30u/0.30u) and conditional: its pull-down is cut by MK1N while
* X is low (data rising), its pull-up weakened by MK1P while Z is high (data falling).
MI3N QI QBI nk VSS sg13_lv_nmos w=0.30u l=0.30u
MK1N nk X VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MI3P QI QBI pk VDD sg13_lv_pmos w=0.30u l=0.30u
MK1P pk Z VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* --- output stage: Q = not QBI, QN = not Q, sized like the kit's _1 outputs (n 0.74u, p 1.12u,
* the pMOS folded). Buffered so the output load never reaches the storage node.
MI4N Q QBI VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MI4P Q QBI VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MI5N QN Q VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MI5P QN Q VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends nutile_cgcpeff_1
