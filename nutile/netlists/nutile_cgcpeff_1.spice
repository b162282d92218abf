* nutile_cgcpeff_1: clock-gated conditional-pulse-enhancement flip-flop (CGCPEFF), SG13G2 LV, 1.2 V.
* Rebuilt from the prose of the source paper (its figures are not available); docs/cgcpeff.md lists
* the nets, the choices the prose leaves open and why each size is what it is.
* Ports: D CLK ENABLE Q QN VDD VSS.  ENABLE=1 stops the internal clock: nothing is captured.
* Internal nets: CK0 = NOR(CLK, ENABLE); CK1, CKB = CK0 delayed by two inverters (CKB is the
*   paper's I1 output); Z = pulse; X = conditional discharge node; QI = storage node (Q polarity);
*   QBI = its inverse (the paper's Qbar feedback); ni1, n1, n45, n6, nk, pk = stack midpoints.
* "Window" below = CLK and CKB both high, the time the pass-transistor AND makes Z high. Inside it
*   CK0 = CK1 = 0; outside it (and in sleep) CLK or CKB is low and CK0 or CK1 is high, so devices
*   gated by CLK/CKB or CK0/CK1 decode the window at full swing without using the weak Z.
* LV devices: L = 0.13u (minimum) unless a device must be slow or weak; W >= 0.30u (engine minimum).
* Widths are whole fingers where it matters: the row draws nMOS fingers up to 0.88u and pMOS up to
*   0.92u, and devices on one gate net get the same finger count, so 0.88/0.92 multiples cost no
*   extra columns (the column pitch allows 94 sites, docs/slice-spec.md).
* Sizes were set on the Magic-extracted layout at ss (1.08 V, 125 C), where an nMOS pass gate leaves
* Z at only ~0.69 V (see the sizing section of docs/cgcpeff.md).
.subckt nutile_cgcpeff_1 D CLK ENABLE Q QN VDD VSS
* --- I1: NOR replacing the paper's pulse inverter; ENABLE=1 forces CK0 (and so CKB) low.
* Series pMOS 0.60u: they only recharge CK0 in the low clock phase (0.90u measured no better).
* MI1N_A 0.30u/0.13u: fast, so CK0 (which gates the keeper cut) follows CLK at once; the
* pulse-width delay sits in ID1 (MI1N_A at L 0.50u: worst ss sample 0.39 V from mid, vs 0.45 V).
MI1P_A ni1 CLK VDD VDD sg13_lv_pmos w=0.60u l=0.13u
MI1P_B CK0 ENABLE ni1 VDD sg13_lv_pmos w=0.60u l=0.13u
MI1N_A CK0 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MI1N_B CK0 ENABLE VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* --- delay chain ID1, ID2 (not in the paper): SG13G2 gates are too fast for one NOR to give a
* pulse long enough for the 3-high stack under a VDD-Vtn gate. ID1's pMOS, minimum W at L 0.30u,
* is the delay element: CK1 rising ends the window (CKB falls), L 0.30u so the window ends before
* CLK falls at ss (at L 0.50u: worst ss sample 0.17 V from mid on one layout, and a rising capture
* lost on an earlier one). ID1's nMOS only resets CK1 when CK0 rises (CLK or ENABLE falling) and
* is fast, 0.60u/0.13u: at 0.30u/0.30u CKB was still at 0.40 V when CLK rose 0.8 ns after ENABLE
* fell, and that capture was the slowest at ss (docs/cgcpeff.md, "Guard rings"). ID2 at 0.60u
* drives CKB (gates of MN2, MN8, MP1B, MK2P).
MD1N CK1 CK0 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MD1P CK1 CK0 VDD VDD sg13_lv_pmos w=0.30u l=0.30u
MD2N CKB CK1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MD2P CKB CK1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
* --- pulse generator: n-type pass-transistor AND; Z is a weak 1 only inside the window.
* MN2 (gate CKB, driven internally) passes CLK and does most of the charging of Z: 3.52u (4
* fingers); at 1.76u an extracted layout lost rising captures at ss (Q 0.37 V at the sample), and
* at 2.64u the cell with all four guard-ring pairs (94 sites) captured a 1 at ss 2 ps before the
* 0.9 ns sample (docs/cgcpeff.md, "Guard rings").
* MN3 (gate CLK) passes CKB, so it ends the pulse: 0.88u (one finger), it only has to pull Z to
* CKB = 0 once MP3 lets go (1.76u measured no worse but costs a column).
MN2 Z CKB CLK VSS sg13_lv_nmos w=3.52u l=0.13u
MN3 Z CLK CKB VSS sg13_lv_nmos w=0.88u l=0.13u
* --- MZS: Z's driver in sleep (not in the paper). With ENABLE = 1 and CLK = 0, CK0 = 0 and CKB = 0:
* MN2 and MN3 are both off, MP3 (gate X, high) too, and Z had no driver: it drifted on leakage to
* 0.2 .. 0.8 V, part-opening MN1, and at tt and ss a second DC solution drew 150 .. 290 uA
* (reports/float.md made at 3cea8a3). Gated by ENABLE, MZS is off whenever the cell captures, so the
* pulse only sees its drain (Z's plain height on the schematic 0.788 -> 0.786 V at tt, 0.700 ->
* 0.695 V at ss); in sleep it holds Z at VSS with the clock low or high. Minimum size: it only has
* to out-leak the off pass gates and MP3.
MZS Z ENABLE VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* --- P3: pulse enhancement, lifts Z from VDD-Vtn to VDD once X falls. 0.90u (one finger): the
* lock-up that kept it at minimum is gone since P1 no longer depends on Z (see P1); at 0.50u the
* enhanced height drops (1.03 vs 1.05 V at ss) with the same function result.
MP3 Z X VDD VDD sg13_lv_pmos w=0.90u l=0.13u
* --- P1: X pull-up off only inside the window (open choice, see docs): MP1 (gate CLK) in parallel
* with MP1B (gate CKB). Full strength outside the window, fully off inside it, so the stack does
* not fight it and X recovers as soon as CKB falls, whatever Z does. 0.60u each: at 0.90u (more
* CLK pin load) rising captures were lost at ss on an earlier layout (Q 0.47 V at the sample).
MP1 X CLK VDD VDD sg13_lv_pmos w=0.60u l=0.13u
MP1B X CKB VDD VDD sg13_lv_pmos w=0.60u l=0.13u
* --- 3-high discharge stack X-MN1(Z)-MN5(QBI)-MN4(D)-VSS, the weak-gated device on top: with
* D = 1 and QBI = 1 before the edge the lower nodes are already at 0, so only X must be
* discharged. MN5/MN4 1.76u each (2 fingers): MN1 sits above MN4/MN5, and with those at 0.88u the
* source of MN1 rose and rising captures were lost at ss (extracted proxy, Q 0.0 V at the sample).
* MN1 2.64u (3 fingers), its gate at VDD-Vtn: X falls sooner, for the wire the guard rings add to
* X (docs/cgcpeff.md, "Guard rings").
MN1 X Z n1 VSS sg13_lv_nmos w=2.64u l=0.13u
MN5 n1 QBI n45 VSS sg13_lv_nmos w=1.76u l=0.13u
MN4 n45 D VSS VSS sg13_lv_nmos w=1.76u l=0.13u
* --- storage node QI: MP2 (gate X) sets it, 1.84u (2 fingers): at 0.92u rising captures were lost
* at ss (Q 0.43 V at the sample).
* Falling-Q path (open choice): MN6 (gate CLK) and MN8 (gate CKB) in series pass D into QI inside
* the window, gated at full swing instead of by the weak Z. 0.88u each: at 0.50u the extracted
* layout lost falling captures at ss (Q 0.61 V at the sample). D = 1 is passed too (up to
* VDD-Vtn), which helps MP2 but cannot set QI alone (with MP2 or MN1 cut no 1 is captured).
MP2 QI X VDD VDD sg13_lv_pmos w=1.84u l=0.13u
MN6 QI CLK n6 VSS sg13_lv_nmos w=0.88u l=0.13u
MN8 n6 CKB D VSS sg13_lv_nmos w=0.88u l=0.13u
* --- I2: QI -> QBI. p 1.84u (2 fingers, same columns as 0.88u since the QI-gated devices already
* fold in two) so QBI rises early when MN6/MN8 pull QI down (with 0.88u an earlier layout left Q
* at 0.46-0.48 V at the ss sample after a falling capture, within 80 mV of mid); n 1.10u (2
* fingers of 0.55u, the widest an n guard ring's bar leaves below the pMOS row, nutile.tech.guard
* other_cap: the ring around QBI's p+ diffusion needs it) so QBI falls sooner after a rising
* capture, for the wire the guard rings add to QBI (docs/cgcpeff.md, "Guard rings").
MI2N QBI QI VSS VSS sg13_lv_nmos w=1.10u l=0.13u
MI2P QBI QI VDD VDD sg13_lv_pmos w=1.84u l=0.13u
* --- I3: keeper QBI -> QI, weak (0.30u/0.30u) and cut inside the window: its pull-down through
* MK1N (gate CK0) || MK2N (gate CK1), its pull-up through MK1P (gate CLK) || MK2P (gate CKB).
* Outside the window (and in sleep) one device of each pair is on, so QI is always static.
MI3N QI QBI nk VSS sg13_lv_nmos w=0.30u l=0.30u
MK1N nk CK0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MK2N nk CK1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MI3P QI QBI pk VDD sg13_lv_pmos w=0.30u l=0.30u
MK1P pk CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MK2P pk CKB VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* --- output stage: Q = not QBI (n 0.88u, p 1.84u, two fingers each), QN = not QI (n 0.74u,
* p 1.12u like the kit's _1 outputs). QN is taken from QI, not from Q, so it does not lag Q by a
* stage (QN = not Q lost the ss check: QN 0.81 V at the sample). Buffered so the output load
* never reaches the storage node.
MI4N Q QBI VSS VSS sg13_lv_nmos w=0.88u l=0.13u
MI4P Q QBI VDD VDD sg13_lv_pmos w=1.84u l=0.13u
MI5N QN QI VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MI5P QN QI VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends nutile_cgcpeff_1
