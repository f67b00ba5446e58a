tail block bench, transfer, clamp, preset, noise and fast-start
vdd vdd 0 {vdd}
vcs cs 0 0.46
hcs ncs 0 vcs 1
rcs ncs 0 1g
ib vdd ib 20u
vctrl_src vctrl_in 0 dc 0.6 ac 1
rctrl vctrl_in vctrl 100k
ven_src en_in 0 pulse(0 {vdd} 5n 50p 50p 1u 2u)
ren en_in en 200
vfs_src fs_in 0 pulse(0 {vdd} 1n 50p 50p 104n 2u)
rfs fs_in fs 200
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
xdut vdd 0 cs vctrl fs en ib b0 b1 b2 gin ng tail
xmirror 0 gin ng cs mirror
.csparam vsup = {vdd}

.control
set num_threads=1
let vmax = vsup - 0.2
let vrail = vsup

* dc levels with en high and fs low
alter @ven_src[pulse] = [ $&vsup $&vsup 0 50p 50p 1u 2u ]
alter @vfs_src[pulse] = [ 0 0 0 50p 50p 1u 2u ]
dc vctrl_src 0 1.4 0.01
let ics = -i(vcs)*1e3
meas dc i_cs_v02 find ics at=0.2
meas dc i_cs_v04 find ics at=0.4
meas dc i_cs_v06 find ics at=0.6
meas dc i_cs_v08 find ics at=0.8
meas dc i_cs_vmax find ics at=$&vmax
meas dc i_clamp find ics at=$&vrail
meas dc vctrl_3ma find v(vctrl_in) when ics=3
meas dc vctrl_4ma find v(vctrl_in) when ics=4
meas dc vctrl_2ma find v(vctrl_in) when ics=2
let gm_vtoi_ms = 1/(10*(vctrl_3ma - vctrl_2ma))
let gm_vtoi_hi_ms = 1/(10*(vctrl_4ma - vctrl_3ma))
echo "gm_vtoi_ms = $&gm_vtoi_ms"
echo "gm_vtoi_hi_ms = $&gm_vtoi_hi_ms"

* settled point near 3 ma
alter vctrl_src dc = $&vctrl_3ma
op
let gmid_out = @n.xmirror.xmo0.nsg13_lv_nmos[gm] / @n.xmirror.xmo0.nsg13_lv_nmos[ids]
let vds_out = v(cs) - v(xmirror.so0)
let v_ng = v(ng)
let v_gin = v(gin)
let v_pa = v(xdut.pa)
let i_aux_ua = (-i(vdd) - 20e-6) * 1e6
echo "gmid_out = $&gmid_out"
echo "vds_out = $&vds_out"
echo "v_ng = $&v_ng"
echo "v_gin = $&v_gin"
echo "v_pa = $&v_pa"
echo "i_aux_ua = $&i_aux_ua"

* output noise current at 1 mhz
noise v(ncs) vctrl_src dec 1 1meg 1meg 1
let in_pa = onoise_spectrum * 1e12
echo "in_pa = $&in_pa"
setplot op1

* cs held higher
alter vcs dc = 0.6
op
let i_cs_3ma_cs06 = -i(vcs)*1e3
echo "i_cs_3ma_cs06 = $&i_cs_3ma_cs06"
alter vcs dc = 0.46

* preset during fast-start
alter @vfs_src[pulse] = [ $&vsup $&vsup 0 50p 50p 1u 2u ]
op
let i_preset = -i(vcs)*1e3
let vcf_preset = v(ng)
echo "i_preset = $&i_preset"
set vcfp = "$&vcf_preset"

* off state
alter @ven_src[pulse] = [ 0 0 0 50p 50p 1u 2u ]
op
let i_off_ua = (-i(vdd) - 20e-6) * 1e6
let i_cs_off_ua = -i(vcs)*1e6
echo "i_off_ua = $&i_off_ua"
echo "i_cs_off_ua = $&i_cs_off_ua"

* fast-start from enable
alter @ven_src[pulse] = [ 0 $&vsup 5n 50p 50p 1u 2u ]
alter @vfs_src[pulse] = [ 0 $&vsup 1n 50p 50p 104n 2u ]
save v(ng) v(gin) i(vcs) v(en) v(fs)
tran 50p 160n
let ics_t = -i(vcs)*1e3
meas tran t_fs when v(fs)=0.5*vrail fall=1
let t_fs_fall_ns = t_fs * 1e9
echo "t_fs_fall_ns = $&t_fs_fall_ns"
meas tran vcf_fs find v(ng) at=105.5n
let vcf_err_mv = (vcf_fs - $vcfp) * 1e3
echo "vcf_err_mv = $&vcf_err_mv"
meas tran i_cs_fs50 find ics_t at=155n
meas tran t_cf when v(ng)=0.9*$vcfp rise=1
let t_cf90_ns = t_cf * 1e9
echo "t_cf90_ns = $&t_cf90_ns"
.endc
.end
