rx315 op-amp loop gain, tia, combiner and common-mode loops

.include spice/rx_amp.spice

* supplies, the two amplifiers under test on their own sources
VDD vdd 0 {vdd}
VDDT vddt 0 {vdd}
VDDC vddc 0 {vdd}

* tia network
IREFT vdd ibias_t 20u
XBT ibias_t vcm_t lna_t ib0_t ib1_t ib2_t ib3_t ibc0_t ibc1_t vdd 0 rx_bias
VLNAT vdd lna_t 0.8
VB1T vdd ib1_t 0.8
VB2T vdd ib2_t 0.8
VB3T vdd ib3_t 0.8
ECMT lowz_t 0 vcm_t 0 1

* rx_amp written out, so the probes cut the common-mode sense as well as the load
XOPT bb0 bb4 oap oan fsp_t fsn_t ib0_t vddt 0 rx_opamp
XCMT tap tan vcm_t fsp_t fsn_t ib0_t vddt 0 rx_cmfb
* probes
VTP tap oap dc 0 ac 0
VTN tan oan dc 0 ac 0
ITP 0 tap dc 0 ac 0
ITN 0 tan dc 0 ac 0

* receiver loads, each output to the opposite input and to its feedback path
XR2P tan bb0 0 sky130_fd_pr__res_high_po w=2.85 l=31.67
XR2N tap bb4 0 sky130_fd_pr__res_high_po w=2.85 l=31.67
XC2P bb0 tan sky130_fd_pr__cap_mim_m3_1 w=34.52 l=34.52
XC2N bb4 tap sky130_fd_pr__cap_mim_m3_1 w=34.52 l=34.52
XRFP tap f0 0 sky130_fd_pr__res_high_po w=2.85 l=34.95
XRFN tan f4 0 sky130_fd_pr__res_high_po w=2.85 l=34.95
XCFP f0 tap sky130_fd_pr__cap_mim_m3_1 w=32.83 l=32.83
XCFN f4 tan sky130_fd_pr__cap_mim_m3_1 w=32.83 l=32.83
CWP tap 0 50f
CWN tan 0 50f

* transconductor output resistance seen through an on switch; it sets only the low-frequency
* feedback factor, because the hold caps dominate near crossover
RS0 bb0 lowz_t 1k
RS4 bb4 lowz_t 1k

* both banks with every switch open for the hold caps, the other paths at vcm
XMAIN lowz_t bb0 lowz_t lowz_t lowz_t bb4 lowz_t lowz_t lowz_t 0 0 0 0 0 0 0 0 0 rx_npath
XFEED lowz_t f0 lowz_t lowz_t lowz_t f4 lowz_t lowz_t lowz_t 0 0 0 0 0 0 0 0 0 rx_npath

* combiner as the tia's load, the other tias at vcm
XHT tap tan lowz_t lowz_t lowz_t lowz_t lowz_t lowz_t sip_t sin_t sqp_t sqn_t iop_t ion_t qop_t qon_t 0 rx_hrc
XCIT sip_t sin_t iop_t ion_t vcm_t ibc0_t vdd 0 rx_amp
XCQT sqp_t sqn_t qop_t qon_t vcm_t ibc1_t vdd 0 rx_amp
RLIT iop_t ion_t 20k
RLQT qop_t qon_t 20k
CLIPT iop_t 0 1p
CLINT ion_t 0 1p
CLQPT qop_t 0 1p
CLQNT qon_t 0 1p

* combiner network, tia outputs as low-impedance sources at vcm
IREFC vdd ibias_c 20u
XBC ibias_c vcm_c lna_c ib0_c ib1_c ib2_c ib3_c ibc0_c ibc1_c vdd 0 rx_bias
VLNAC vdd lna_c 0.8
VB0C vdd ib0_c 0.8
VB1C vdd ib1_c 0.8
VB2C vdd ib2_c 0.8
VB3C vdd ib3_c 0.8
ECMC lowz_c 0 vcm_c 0 1

XOPC sip_c sin_c ocp ocn fsp_c fsn_c ibc0_c vddc 0 rx_opamp
XCMC tcp tcn vcm_c fsp_c fsn_c ibc0_c vddc 0 rx_cmfb

* probes
VCP tcp ocp dc 0 ac 0
VCN tcn ocn dc 0 ac 0
ICP 0 tcp dc 0 ac 0
ICN 0 tcn dc 0 ac 0

* weights, q combiner and output loads
XHC lowz_c lowz_c lowz_c lowz_c lowz_c lowz_c lowz_c lowz_c sip_c sin_c sqp_c sqn_c tcp tcn qop_c qon_c 0 rx_hrc
XCQC sqp_c sqn_c qop_c qon_c vcm_c ibc1_c vdd 0 rx_amp
RLIC tcp tcn 20k
RLQC qop_c qon_c 20k
CLIPC tcp 0 1p
CLINC tcn 0 1p
CLQPC qop_c 0 1p
CLQNC qon_c 0 1p

.control
op
let tia_idd_ma = -1e3*i(vddt)
let combiner_idd_ma = -1e3*i(vddc)
echo "tia_idd_ma = $&tia_idd_ma"
echo "combiner_idd_ma = $&combiner_idd_ma"

* differential voltage injection
alter @vtp[acmag] = 0.5
alter @vtn[acmag] = 0.5
alter @vtn[acphase] = 180
alter @vcp[acmag] = 0.5
alter @vcn[acmag] = 0.5
alter @vcn[acphase] = 180
ac dec 40 1e3 1e10
let tv_t = -(v(oap) - v(oan))/(v(tap) - v(tan))
let tv_c = -(v(ocp) - v(ocn))/(v(tcp) - v(tcn))

* differential current injection
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @vcp[acmag] = 0
alter @vcn[acmag] = 0
alter @itp[acmag] = 0.5
alter @itn[acmag] = 0.5
alter @itn[acphase] = 180
alter @icp[acmag] = 0.5
alter @icn[acmag] = 0.5
alter @icn[acphase] = 180
ac dec 40 1e3 1e10
let ia = i(vtn) - i(vtp)
let ti_t = -ia/(ia + 1)
let ia = i(vcn) - i(vcp)
let ti_c = -ia/(ia + 1)

* common-mode voltage injection
alter @itp[acmag] = 0
alter @itn[acmag] = 0
alter @icp[acmag] = 0
alter @icn[acmag] = 0
alter @vtp[acmag] = 0.5
alter @vtn[acmag] = 0.5
alter @vtn[acphase] = 0
alter @vcp[acmag] = 0.5
alter @vcn[acmag] = 0.5
alter @vcn[acphase] = 0
ac dec 40 1e3 1e10
let tv_t = -(v(oap) + v(oan))/(v(tap) + v(tan))
let tv_c = -(v(ocp) + v(ocn))/(v(tcp) + v(tcn))

* common-mode current injection
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @vcp[acmag] = 0
alter @vcn[acmag] = 0
alter @itp[acmag] = 0.5
alter @itn[acmag] = 0.5
alter @itn[acphase] = 0
alter @icp[acmag] = 0.5
alter @icn[acmag] = 0.5
alter @icn[acphase] = 0
ac dec 40 1e3 1e10
let ia = -i(vtn) - i(vtp)
let ti_t = -ia/(ia + 1)
let ia = -i(vcn) - i(vcp)
let ti_c = -ia/(ia + 1)

* loop gain from both injections, T = (Tv Ti - 1)/(Tv + Ti + 2)
setplot ac2
let t = (ac1.tv_t*ti_t - 1)/(ac1.tv_t + ti_t + 2)
let tmag = mag(t)
let tph = 180 + cph(t)*180/pi
let tia_dc_gain = tmag[0]
echo "tia_dc_gain = $&tia_dc_gain"
meas ac tia_ugf_hz when tmag=1 fall=last
meas ac tia_pm_deg find tph at=tia_ugf_hz
let t = (ac1.tv_c*ti_c - 1)/(ac1.tv_c + ti_c + 2)
let tmag = mag(t)
let tph = 180 + cph(t)*180/pi
meas ac combiner_ugf_hz when tmag=1 fall=last
meas ac combiner_pm_deg find tph at=combiner_ugf_hz

setplot ac4
let t = (ac3.tv_t*ti_t - 1)/(ac3.tv_t + ti_t + 2)
let tmag = mag(t)
let tph = 180 + cph(t)*180/pi
meas ac cm_tia_ugf_hz when tmag=1 fall=last
meas ac cm_tia_pm_deg find tph at=cm_tia_ugf_hz
let t = (ac3.tv_c*ti_c - 1)/(ac3.tv_c + ti_c + 2)
let tmag = mag(t)
let tph = 180 + cph(t)*180/pi
meas ac cm_combiner_ugf_hz when tmag=1 fall=last
meas ac cm_combiner_pm_deg find tph at=cm_combiner_ugf_hz
let cm_pm_deg = cm_tia_pm_deg
if cm_combiner_pm_deg < cm_pm_deg
  let cm_pm_deg = cm_combiner_pm_deg
end
echo "cm_pm_deg = $&cm_pm_deg"
.endc

.end
