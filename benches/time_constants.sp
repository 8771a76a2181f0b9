mikro_throw gate and p-well time constants of every RF device
.param vdd=1.8

* DRIVES
* Each set of leaves sees one AC drive: the gates off, the gates on, or the p-well return.
VDNW VDNW 0 {vdd}
VGOFF GOFF 0 dc 0 ac 1
VGON GON 0 dc {vdd} ac 1
VGWELL GWELL 0 dc 0
VPW VPW 0 dc 0
VPWW VPWW 0 dc 0 ac 1
VRFI RFI 0 0
VRFA RFA 0 0
VRFB RFB 0 0

* LEAVES
XSOFF RFI RFA GOFF VPW VDNW mt_series
XTOFF RFI GOFF VPW VDNW 0 mt_term
XAOFF RFA GOFF VPW VDNW 0 mt_shunt1
XBOFF RFB GOFF VPW VDNW 0 mt_shunt2
XSON RFI RFA GON VPW VDNW mt_series
XTON RFI GON VPW VDNW 0 mt_term
XAON RFA GON VPW VDNW 0 mt_shunt1
XBON RFB GON VPW VDNW 0 mt_shunt2
XSWELL RFI RFA GWELL VPWW VDNW mt_series
XTWELL RFI GWELL VPWW VDNW 0 mt_term
XAWELL RFA GWELL VPWW VDNW 0 mt_shunt1
XBWELL RFB GWELL VPWW VDNW 0 mt_shunt2

.control
ac dec 50 100k 10g
meas ac f_gate_off_s_g1 when vdb(XSOFF.G1)=-3.0103 fall=1
meas ac f_gate_off_t_g1 when vdb(XTOFF.G1)=-3.0103 fall=1
meas ac f_gate_off_t_g2 when vdb(XTOFF.G2)=-3.0103 fall=1
meas ac f_gate_off_a_ga1 when vdb(XAOFF.GA1)=-3.0103 fall=1
meas ac f_gate_off_a_ga2 when vdb(XAOFF.GA2)=-3.0103 fall=1
meas ac f_gate_off_a_gb1 when vdb(XAOFF.GB1)=-3.0103 fall=1
meas ac f_gate_off_a_gb2 when vdb(XAOFF.GB2)=-3.0103 fall=1
meas ac f_gate_off_b_ga1 when vdb(XBOFF.GA1)=-3.0103 fall=1
meas ac f_gate_off_b_ga2 when vdb(XBOFF.GA2)=-3.0103 fall=1
meas ac f_gate_off_b_gb1 when vdb(XBOFF.GB1)=-3.0103 fall=1
meas ac f_gate_off_b_gb2 when vdb(XBOFF.GB2)=-3.0103 fall=1
meas ac f_gate_on_s_g1 when vdb(XSON.G1)=-3.0103 fall=1
meas ac f_gate_on_t_g1 when vdb(XTON.G1)=-3.0103 fall=1
meas ac f_gate_on_t_g2 when vdb(XTON.G2)=-3.0103 fall=1
meas ac f_gate_on_a_ga1 when vdb(XAON.GA1)=-3.0103 fall=1
meas ac f_gate_on_a_ga2 when vdb(XAON.GA2)=-3.0103 fall=1
meas ac f_gate_on_a_gb1 when vdb(XAON.GB1)=-3.0103 fall=1
meas ac f_gate_on_a_gb2 when vdb(XAON.GB2)=-3.0103 fall=1
meas ac f_gate_on_b_ga1 when vdb(XBON.GA1)=-3.0103 fall=1
meas ac f_gate_on_b_ga2 when vdb(XBON.GA2)=-3.0103 fall=1
meas ac f_gate_on_b_gb1 when vdb(XBON.GB1)=-3.0103 fall=1
meas ac f_gate_on_b_gb2 when vdb(XBON.GB2)=-3.0103 fall=1
meas ac f_well_s_pw1 when vdb(XSWELL.PW1)=-3.0103 fall=1
meas ac f_well_t_pw1 when vdb(XTWELL.PW1)=-3.0103 fall=1
meas ac f_well_t_pw2 when vdb(XTWELL.PW2)=-3.0103 fall=1
meas ac f_well_a_pwa1 when vdb(XAWELL.PWA1)=-3.0103 fall=1
meas ac f_well_a_pwa2 when vdb(XAWELL.PWA2)=-3.0103 fall=1
meas ac f_well_a_pwb1 when vdb(XAWELL.PWB1)=-3.0103 fall=1
meas ac f_well_a_pwb2 when vdb(XAWELL.PWB2)=-3.0103 fall=1
meas ac f_well_b_pwa1 when vdb(XBWELL.PWA1)=-3.0103 fall=1
meas ac f_well_b_pwa2 when vdb(XBWELL.PWA2)=-3.0103 fall=1
meas ac f_well_b_pwb1 when vdb(XBWELL.PWB1)=-3.0103 fall=1
meas ac f_well_b_pwb2 when vdb(XBWELL.PWB2)=-3.0103 fall=1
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
let f_well[0] = f_well_s_pw1
let f_well[1] = f_well_t_pw1
let f_well[2] = f_well_t_pw2
let f_well[3] = f_well_a_pwa1
let f_well[4] = f_well_a_pwa2
let f_well[5] = f_well_a_pwb1
let f_well[6] = f_well_a_pwb2
let f_well[7] = f_well_b_pwa1
let f_well[8] = f_well_b_pwa2
let f_well[9] = f_well_b_pwb1
let f_well[10] = f_well_b_pwb2
let tau_gate_off_min_ns = 1e9/(2*pi*vecmax(f_gate_off))
let tau_gate_on_max_ns = 1e9/(2*pi*vecmin(f_gate_on))
let tau_well_min_ns = 1e9/(2*pi*vecmax(f_well))
print tau_gate_off_min_ns tau_gate_on_max_ns tau_well_min_ns
.endc
.end
