* mt_pwell: p-well to deep n-well junction stand-ins of mt_core

* P-WELL OUTLINES
* Estimates until the core is drawn: the device plus 0.5 um a side, so 6 um across the 5 um
* fingers by 0.44 um a finger plus 1 um. The drawn p-well's own area (um2) and perimeter (um)
* go here once the layout exists. The compression bench reads them too.
* series, 32 fingers
.param area_pws=90.48 perimeter_pws=42.16
* termination, 32 fingers each
.param area_pwt1=90.48 perimeter_pwt1=42.16
.param area_pwt2=90.48 perimeter_pwt2=42.16
* shunt section 1, 12 fingers each
.param area_pw1a1=37.68 perimeter_pw1a1=24.56
.param area_pw1a2=37.68 perimeter_pw1a2=24.56
.param area_pw1b1=37.68 perimeter_pw1b1=24.56
.param area_pw1b2=37.68 perimeter_pw1b2=24.56
* shunt section 2, 24 fingers each
.param area_pw2a1=69.36 perimeter_pw2a1=35.12
.param area_pw2a2=69.36 perimeter_pw2a2=35.12
.param area_pw2b1=69.36 perimeter_pw2b1=35.12
.param area_pw2b2=69.36 perimeter_pw2b2=35.12

* JUNCTION LEFT TO THE STAND-IN
* The kit's pw2dn junction at 1.8 V of reverse bias is 0.237 fF/um2 and 0.265 fF/um. Magic
* extracts 0.12 fF/um2 of it from the drawn p-well to the deep n-well, so only the rest is
* placed here. Runs of the schematic (--schematic) therefore lack Magic's 0.12 fF/um2 share.
.param pwell_area_cap=0.117e-15 pwell_perimeter_cap=0.265e-15

* A fixed capacitor, not the kit's diode: the diode's series resistance of about 1e-11 ohm at a
* p-well fed through hundreds of kohm gives a false operating point or none. It cannot forward-bias,
* so the compression bench watches each p-well against the diode's own 1 uA voltage.
.subckt mt_pwell PWS PWT1 PWT2 PW1A1 PW1A2 PW1B1 PW1B2 PW2A1 PW2A2 PW2B1 PW2B2 VDNW
CS PWS VDNW {pwell_area_cap*area_pws + pwell_perimeter_cap*perimeter_pws}
CT1 PWT1 VDNW {pwell_area_cap*area_pwt1 + pwell_perimeter_cap*perimeter_pwt1}
CT2 PWT2 VDNW {pwell_area_cap*area_pwt2 + pwell_perimeter_cap*perimeter_pwt2}
C1A1 PW1A1 VDNW {pwell_area_cap*area_pw1a1 + pwell_perimeter_cap*perimeter_pw1a1}
C1A2 PW1A2 VDNW {pwell_area_cap*area_pw1a2 + pwell_perimeter_cap*perimeter_pw1a2}
C1B1 PW1B1 VDNW {pwell_area_cap*area_pw1b1 + pwell_perimeter_cap*perimeter_pw1b1}
C1B2 PW1B2 VDNW {pwell_area_cap*area_pw1b2 + pwell_perimeter_cap*perimeter_pw1b2}
C2A1 PW2A1 VDNW {pwell_area_cap*area_pw2a1 + pwell_perimeter_cap*perimeter_pw2a1}
C2A2 PW2A2 VDNW {pwell_area_cap*area_pw2a2 + pwell_perimeter_cap*perimeter_pw2a2}
C2B1 PW2B1 VDNW {pwell_area_cap*area_pw2b1 + pwell_perimeter_cap*perimeter_pw2b1}
C2B2 PW2B2 VDNW {pwell_area_cap*area_pw2b2 + pwell_perimeter_cap*perimeter_pw2b2}
.ends mt_pwell
