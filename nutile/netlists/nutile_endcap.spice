* nutile_endcap: the cell that closes the column at both ends, one slice (94 sites) wide: the row
* template's tap strips, drawn as the kit's ntap1 (the VDD strip) and ptap1 (the VSS strip but one
* plain site at each end), and a supply decoupling capacitor.
* Ties: the kit's LVS deck takes the whole NWell that the ntap1's `well` label touches as the
* ntap1's WELL terminal and leaves no plain ntap in it, so it extracts RNT between VDD and that
* well (NW) and puts every pMOS bulk on NW: the schematic says the same. The ptap1's substrate is
* VSS through the plain ptap beside it, so the deck extracts it with both terminals on VSS and drops
* it; a ptap1 written here would stay unmatched, so there is none (docs/slice-spec.md, "Taps and
* latch-up"; the tie check nutile.verify.ties finds both on the GDS).
* Why devices at all: a cell of ties alone is an empty netlist that the kit's LVS cannot compare.
* The decap gives the cell a circuit of its own that LVS checks, VDD and VSS pins included, and puts
* ~0.1 pF between the rails at each column end.
* No gate sits on a rail: MPT/MNT are a tie-high/tie-low pair (HI = VDD through MPT, LO = VSS through
* MNT), the capacitors' gates hang on HI and LO, so a rail transient never reaches a thin gate oxide
* directly. MNC (gate HI, source/drain/bulk VSS) and MPC (gate LO, source/drain VDD, bulk NW) are MOS
* capacitors in inversion; 45 fingers each (0.88u nMOS, 0.92u pMOS) fill the slice width.
* RNT w x l is the VDD strip: the slice width (94 x 0.48 um) by one contact row (0.30 um).
.subckt nutile_endcap VDD VSS
MNT LO HI VSS VSS sg13_lv_nmos w=0.88u l=0.13u
MPT HI LO VDD NW sg13_lv_pmos w=0.92u l=0.13u
MNC VSS HI VSS VSS sg13_lv_nmos w=39.60u l=0.13u
MPC VDD LO VDD NW sg13_lv_pmos w=41.40u l=0.13u
RNT VDD NW ntap1 w=45.12u l=0.30u
.ends nutile_endcap
