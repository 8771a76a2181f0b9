mikro_throw gate and p-well time constants of every RF device
.include ../spice/mt_core.spice
.include ../spice/mt_pwell.spice
.param vdd=1.8

* DRIVES
* Each core sees one AC drive: the gates off, the gates on, or the p-well return.
VDNW VDNW 0 {vdd}
VGOFF GOFF 0 dc 0 ac 1
VGON GON 0 dc {vdd} ac 1
VGWELL GWELL 0 dc 0
VPW VPW 0 dc 0
VPWW VPWW 0 dc 0 ac 1
VRFI RFI 0 0
VRFA RFA 0 0
VRFB RFB 0 0

* CORES
* The p-wells of the driven core keep the port names, so they are probed as the extracted core names them.
XCOFF RFI RFA RFB GOFF GOFF VDNW VPW 0 0
+ OFF_PWS OFF_PWT1 OFF_PWT2 OFF_PW1A1 OFF_PW1A2 OFF_PW1B1 OFF_PW1B2 OFF_PW2A1 OFF_PW2A2 OFF_PW2B1 OFF_PW2B2 mt_core
XPOFF OFF_PWS OFF_PWT1 OFF_PWT2 OFF_PW1A1 OFF_PW1A2 OFF_PW1B1 OFF_PW1B2 OFF_PW2A1 OFF_PW2A2 OFF_PW2B1 OFF_PW2B2 VDNW mt_pwell
XCON RFI RFA RFB GON GON VDNW VPW 0 0
+ ON_PWS ON_PWT1 ON_PWT2 ON_PW1A1 ON_PW1A2 ON_PW1B1 ON_PW1B2 ON_PW2A1 ON_PW2A2 ON_PW2B1 ON_PW2B2 mt_core
XPON ON_PWS ON_PWT1 ON_PWT2 ON_PW1A1 ON_PW1A2 ON_PW1B1 ON_PW1B2 ON_PW2A1 ON_PW2A2 ON_PW2B1 ON_PW2B2 VDNW mt_pwell
XCWELL RFI RFA RFB GWELL GWELL VDNW VPWW 0 0
+ PWS PWT1 PWT2 PW1A1 PW1A2 PW1B1 PW1B2 PW2A1 PW2A2 PW2B1 PW2B2 mt_core
XPWELL PWS PWT1 PWT2 PW1A1 PW1A2 PW1B1 PW1B2 PW2A1 PW2A2 PW2B1 PW2B2 VDNW mt_pwell

.control
ac dec 50 100k 10g
meas ac f_gate_off_s_g1 when vdb(XCOFF.XSERIES.G1)=-3.0103 fall=1
meas ac f_gate_off_t_g1 when vdb(XCOFF.XTERM.G1)=-3.0103 fall=1
meas ac f_gate_off_t_g2 when vdb(XCOFF.XTERM.G2)=-3.0103 fall=1
meas ac f_gate_off_a_ga1 when vdb(XCOFF.XSHUNT1.GA1)=-3.0103 fall=1
meas ac f_gate_off_a_ga2 when vdb(XCOFF.XSHUNT1.GA2)=-3.0103 fall=1
meas ac f_gate_off_a_gb1 when vdb(XCOFF.XSHUNT1.GB1)=-3.0103 fall=1
meas ac f_gate_off_a_gb2 when vdb(XCOFF.XSHUNT1.GB2)=-3.0103 fall=1
meas ac f_gate_off_b_ga1 when vdb(XCOFF.XSHUNT2.GA1)=-3.0103 fall=1
meas ac f_gate_off_b_ga2 when vdb(XCOFF.XSHUNT2.GA2)=-3.0103 fall=1
meas ac f_gate_off_b_gb1 when vdb(XCOFF.XSHUNT2.GB1)=-3.0103 fall=1
meas ac f_gate_off_b_gb2 when vdb(XCOFF.XSHUNT2.GB2)=-3.0103 fall=1
meas ac f_gate_on_s_g1 when vdb(XCON.XSERIES.G1)=-3.0103 fall=1
meas ac f_gate_on_t_g1 when vdb(XCON.XTERM.G1)=-3.0103 fall=1
meas ac f_gate_on_t_g2 when vdb(XCON.XTERM.G2)=-3.0103 fall=1
meas ac f_gate_on_a_ga1 when vdb(XCON.XSHUNT1.GA1)=-3.0103 fall=1
meas ac f_gate_on_a_ga2 when vdb(XCON.XSHUNT1.GA2)=-3.0103 fall=1
meas ac f_gate_on_a_gb1 when vdb(XCON.XSHUNT1.GB1)=-3.0103 fall=1
meas ac f_gate_on_a_gb2 when vdb(XCON.XSHUNT1.GB2)=-3.0103 fall=1
meas ac f_gate_on_b_ga1 when vdb(XCON.XSHUNT2.GA1)=-3.0103 fall=1
meas ac f_gate_on_b_ga2 when vdb(XCON.XSHUNT2.GA2)=-3.0103 fall=1
meas ac f_gate_on_b_gb1 when vdb(XCON.XSHUNT2.GB1)=-3.0103 fall=1
meas ac f_gate_on_b_gb2 when vdb(XCON.XSHUNT2.GB2)=-3.0103 fall=1
meas ac f_well_pws when vdb(PWS)=-3.0103 fall=1
meas ac f_well_pwt1 when vdb(PWT1)=-3.0103 fall=1
meas ac f_well_pwt2 when vdb(PWT2)=-3.0103 fall=1
meas ac f_well_pw1a1 when vdb(PW1A1)=-3.0103 fall=1
meas ac f_well_pw1a2 when vdb(PW1A2)=-3.0103 fall=1
meas ac f_well_pw1b1 when vdb(PW1B1)=-3.0103 fall=1
meas ac f_well_pw1b2 when vdb(PW1B2)=-3.0103 fall=1
meas ac f_well_pw2a1 when vdb(PW2A1)=-3.0103 fall=1
meas ac f_well_pw2a2 when vdb(PW2A2)=-3.0103 fall=1
meas ac f_well_pw2b1 when vdb(PW2B1)=-3.0103 fall=1
meas ac f_well_pw2b2 when vdb(PW2B2)=-3.0103 fall=1
let f_gate_off = vector(11)
let f_gate_off[0] = f_gate_off_s_g1
let f_gate_off[1] = f_gate_off_t_g1
let f_gate_off[2] = f_gate_off_t_g2
let f_gate_off[3] = f_gate_off_a_ga1
let f_gate_off[4] = f_gate_off_a_ga2
let f_gate_off[5] = f_gate_off_a_gb1
let f_gate_off[6] = f_gate_off_a_gb2
let f_gate_off[7] = f_gate_off_b_ga1
let f_gate_off[8] = f_gate_off_b_ga2
let f_gate_off[9] = f_gate_off_b_gb1
let f_gate_off[10] = f_gate_off_b_gb2
let f_gate_on = vector(11)
let f_gate_on[0] = f_gate_on_s_g1
let f_gate_on[1] = f_gate_on_t_g1
let f_gate_on[2] = f_gate_on_t_g2
let f_gate_on[3] = f_gate_on_a_ga1
let f_gate_on[4] = f_gate_on_a_ga2
let f_gate_on[5] = f_gate_on_a_gb1
let f_gate_on[6] = f_gate_on_a_gb2
let f_gate_on[7] = f_gate_on_b_ga1
let f_gate_on[8] = f_gate_on_b_ga2
let f_gate_on[9] = f_gate_on_b_gb1
let f_gate_on[10] = f_gate_on_b_gb2
let f_well = vector(11)
let f_well[0] = f_well_pws
let f_well[1] = f_well_pwt1
let f_well[2] = f_well_pwt2
let f_well[3] = f_well_pw1a1
let f_well[4] = f_well_pw1a2
let f_well[5] = f_well_pw1b1
let f_well[6] = f_well_pw1b2
let f_well[7] = f_well_pw2a1
let f_well[8] = f_well_pw2a2
let f_well[9] = f_well_pw2b1
let f_well[10] = f_well_pw2b2
let tau_gate_off_min_ns = 1e9/(2*pi*vecmax(f_gate_off))
let tau_gate_on_max_ns = 1e9/(2*pi*vecmin(f_gate_on))
let tau_well_min_ns = 1e9/(2*pi*vecmax(f_well))
let tau_well_max_ns = 1e9/(2*pi*vecmin(f_well))
print tau_gate_off_min_ns tau_gate_on_max_ns tau_well_min_ns tau_well_max_ns
.endc
.end
