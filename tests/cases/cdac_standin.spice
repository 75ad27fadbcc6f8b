* cdac_standin.spice : ideal capacitors in place of adc_cdac, for the cdac_weights deck
* The unit is 30 fF. The ramp unit is 1% large, BB1 couples 0.3 fF to REF,
* and TOP and REF couple 10 fF to each other.
.subckt adc_cdac TOP REF BU1 BU2 BU3 BU4 BU5 BU6 BU7 BB4 BB2 BB1 BR VSS
C1   TOP BU1 240f
C2   TOP BU2 240f
C3   TOP BU3 240f
C4   TOP BU4 240f
C5   TOP BU5 240f
C6   TOP BU6 240f
C7   TOP BU7 240f
C8   TOP BB4 120f
C9   TOP BB2 60f
C10  TOP BB1 30f
C11  TOP BR  30.3f
C12  TOP VSS 50f
C13  REF VSS 2000f
C14  TOP REF 10f
C15  REF BB1 0.3f
.ends adc_cdac
