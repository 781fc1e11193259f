* the top level of atten as scripts/extracted.tcl reads it
.subckt atten IN OUT B0 B1 B2 B3 VDDA VSS
XS8 IN N1 G0 GB0 VDDA VSS atten_8db
XS2 N1 N2 G1 GB1 VDDA VSS atten_2db
XS1 N2 N3 G2 GB2 VDDA VSS atten_1db
XS4 N3 OUT G3 GB3 VDDA VSS atten_4db
.ends atten
