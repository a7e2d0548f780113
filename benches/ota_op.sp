ota operating point and headroom

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbn vbnc vbpc vcm bias

* outputs held at vcm, the cmfb sees them balanced
eop outp 0 vcm 0 1
eon outn 0 vcm 0 1
xdut vcm vcm outp outn vcmfb vbn vbnc vbpc vdd 0 ota
xcm outp outn vcm vcmfb vbn vdd 0 cmfb

.control
op
define margin(vds, vdsat) abs(vds) - abs(vdsat)
let pair = margin(@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vds], @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mirror = margin(@m.xdut.xms1.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xms1.msky130_fd_pr__nfet_01v8[vdsat])
let pcopy = margin(@m.xdut.xmc1.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pcasc = margin(@m.xdut.xmk1.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xmk1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ncopy = margin(@m.xdut.xmm1.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xmm1.msky130_fd_pr__nfet_01v8[vdsat])
let ncasc = margin(@m.xdut.xmq1.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xmq1.msky130_fd_pr__nfet_01v8[vdsat])
let pcm = margin(@m.xdut.xmf1.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xmf1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ib = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let margin_pair_mv = 1000*pair
let margin_mirror_mv = 1000*mirror
let margin_pcopy_mv = 1000*pcopy
let margin_pcascode_mv = 1000*pcasc
let margin_ncopy_mv = 1000*ncopy
let margin_ncascode_mv = 1000*ncasc
let margin_correction_mv = 1000*pcm
let ib_ua = 1e6*ib
let vcm_v = v(vcm)
print margin_pair_mv margin_mirror_mv margin_pcopy_mv margin_pcascode_mv margin_ncopy_mv margin_ncascode_mv margin_correction_mv
print ib_ua vcm_v
.endc
