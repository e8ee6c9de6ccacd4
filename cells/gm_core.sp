.include gm.sp
.include cmfb.sp

.subckt gm_core inp inn outp outn sensep sensen vcm vbp vcn vcns vcp vtp vtn vdd vss
x1 inp inn outp outn xp xn vbp vcn vcns vcp vtp vtn vdd vss gm
x2 sensep sensen vcm xp xn vbp vdd vss cmfb
.ends
