* nutile_endcap: the cell that closes the column at both ends, one slice (94 sites) wide: the row
* template's tap strips (ptap under VSS, ntap under VDD) and a supply decoupling capacitor.
* Why devices at all: the kit's LVS extracts a tap as a device only with the ntap1/ptap1 markers,
* and then drops it, since both its terminals are one net (VDD or VSS); a cell of ties alone is an
* empty netlist that the kit's LVS cannot compare. The decap gives the cell a circuit of its own that
* LVS checks, VDD and VSS pins included, and puts ~0.1 pF between the rails at each column end.
* No gate sits on a rail: MPT/MNT are a tie-high/tie-low pair (HI = VDD through MPT, LO = VSS through
* MNT), the capacitors' gates hang on HI and LO, so a rail transient never reaches a thin gate oxide
* directly. MNC (gate HI, source/drain/bulk VSS) and MPC (gate LO, source/drain/bulk VDD) are MOS
* capacitors in inversion; 45 fingers each (0.88u nMOS, 0.92u pMOS) fill the slice width.
.subckt nutile_endcap VDD VSS
MNT LO HI VSS VSS sg13_lv_nmos w=0.88u l=0.13u
MPT HI LO VDD VDD sg13_lv_pmos w=0.92u l=0.13u
MNC VSS HI VSS VSS sg13_lv_nmos w=39.60u l=0.13u
MPC VDD LO VDD VDD sg13_lv_pmos w=41.40u l=0.13u
.ends nutile_endcap
