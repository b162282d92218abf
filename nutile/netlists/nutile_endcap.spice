* nutile_endcap: column end cell, well ties only (ntap under VDD, ptap under VSS).
* Its taps carry no ntap1/ptap1 marker layers, so the kit's LVS extracts no device: empty body.
.subckt nutile_endcap VDD VSS
.ends nutile_endcap
