* mt_pwell: p-well to deep n-well junction stand-ins of mt_core

* P-WELL OUTLINES
* Area (um2) and perimeter (um) of each drawn p-well, the deep n-well less its n-well, as
* layout/pwells.py reads them from build/layout/mt_core.gds. The compression bench reads them too.
* series, 24 fingers
.param area_pws=93.649 perimeter_pws=40.58
* termination, 32 fingers each
.param area_pwt1=120.913 perimeter_pwt1=48.26
.param area_pwt2=120.913 perimeter_pwt2=48.26
* shunt section 1, 12 fingers each
.param area_pw1a1=52.753 perimeter_pw1a1=29.06
.param area_pw1a2=52.753 perimeter_pw1a2=29.06
.param area_pw1b1=52.753 perimeter_pw1b1=29.06
.param area_pw1b2=52.753 perimeter_pw1b2=29.06
* shunt section 2, 24 fingers each
.param area_pw2a1=93.649 perimeter_pw2a1=40.58
.param area_pw2a2=93.649 perimeter_pw2a2=40.58
.param area_pw2b1=93.649 perimeter_pw2b1=40.58
.param area_pw2b2=93.649 perimeter_pw2b2=40.58

* JUNCTION LEFT TO THE STAND-IN
* The kit's pw2dn junction at 1.8 V of reverse bias is 0.237 fF/um2 and 0.265 fF/um. Magic
* extracts 0.12 fF/um2 of it from the drawn p-well to the deep n-well, so only the rest is
* placed here. Runs of the schematic (--schematic) therefore lack Magic's 0.12 fF/um2 share.
.param pwell_area_cap=0.117e-15 pwell_perimeter_cap=0.265e-15

* A fixed capacitor, not the kit's diode: the diode's series resistance of about 1e-11 ohm at a
* p-well fed through hundreds of kohm gives a false operating point or none. It cannot forward-bias,
* so the compression bench watches each p-well against the diode's own 1 uA voltage.
.subckt mt_pwell PWS PWT1 PWT2 PW1A1 PW1A2 PW1B1 PW1B2 PW2A1 PW2A2 PW2B1 PW2B2 VDNW
CT1 PWT1 VDNW {pwell_area_cap*area_pwt1 + pwell_perimeter_cap*perimeter_pwt1}
CT2 PWT2 VDNW {pwell_area_cap*area_pwt2 + pwell_perimeter_cap*perimeter_pwt2}
XARM PWS PW1A1 PW1A2 PW1B1 PW1B2 PW2A1 PW2A2 PW2B1 PW2B2 VDNW mt_pwell_arm
.ends mt_pwell

* The SPDT core's twenty p-wells: the termination's two and nine for each throw, drawn as in mt_core
.subckt mt_pwell_spdt PWT1 PWT2 PWS_1 PW1A1_1 PW1A2_1 PW1B1_1 PW1B2_1 PW2A1_1 PW2A2_1 PW2B1_1 PW2B2_1
+ PWS_2 PW1A1_2 PW1A2_2 PW1B1_2 PW1B2_2 PW2A1_2 PW2A2_2 PW2B1_2 PW2B2_2 VDNW
CT1 PWT1 VDNW {pwell_area_cap*area_pwt1 + pwell_perimeter_cap*perimeter_pwt1}
CT2 PWT2 VDNW {pwell_area_cap*area_pwt2 + pwell_perimeter_cap*perimeter_pwt2}
XTHROW1 PWS_1 PW1A1_1 PW1A2_1 PW1B1_1 PW1B2_1 PW2A1_1 PW2A2_1 PW2B1_1 PW2B2_1 VDNW mt_pwell_arm
XTHROW2 PWS_2 PW1A1_2 PW1A2_2 PW1B1_2 PW1B2_2 PW2A1_2 PW2A2_2 PW2B1_2 PW2B2_2 VDNW mt_pwell_arm
.ends mt_pwell_spdt

.subckt mt_pwell_arm PWS PW1A1 PW1A2 PW1B1 PW1B2 PW2A1 PW2A2 PW2B1 PW2B2 VDNW
CS PWS VDNW {pwell_area_cap*area_pws + pwell_perimeter_cap*perimeter_pws}
C1A1 PW1A1 VDNW {pwell_area_cap*area_pw1a1 + pwell_perimeter_cap*perimeter_pw1a1}
C1A2 PW1A2 VDNW {pwell_area_cap*area_pw1a2 + pwell_perimeter_cap*perimeter_pw1a2}
C1B1 PW1B1 VDNW {pwell_area_cap*area_pw1b1 + pwell_perimeter_cap*perimeter_pw1b1}
C1B2 PW1B2 VDNW {pwell_area_cap*area_pw1b2 + pwell_perimeter_cap*perimeter_pw1b2}
C2A1 PW2A1 VDNW {pwell_area_cap*area_pw2a1 + pwell_perimeter_cap*perimeter_pw2a1}
C2A2 PW2A2 VDNW {pwell_area_cap*area_pw2a2 + pwell_perimeter_cap*perimeter_pw2a2}
C2B1 PW2B1 VDNW {pwell_area_cap*area_pw2b1 + pwell_perimeter_cap*perimeter_pw2b1}
C2B2 PW2B2 VDNW {pwell_area_cap*area_pw2b2 + pwell_perimeter_cap*perimeter_pw2b2}
.ends mt_pwell_arm
