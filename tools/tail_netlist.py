"""Types out cells/tail.sp: the tail's devices with their junction geometry."""

from pathlib import Path


def geo(w, ng, inner=0.38, outer=0.34):
    wf = w/ng
    strips = ng+1
    # strips alternate s d s d ... starting with source
    s = [i for i in range(strips) if i%2==0]
    d = [i for i in range(strips) if i%2==1]
    def width(i): return outer if i in (0, strips-1) else inner
    a_s = sum(wf*width(i) for i in s); a_d = sum(wf*width(i) for i in d)
    p_s = sum(2*(wf+width(i)) for i in s); p_d = sum(2*(wf+width(i)) for i in d)
    return "as=%gp ad=%gp ps=%gu pd=%gu" % (round(a_s,3), round(a_d,3), round(p_s,2), round(p_d,2))


out = []
def m(name, d, g, s, kind, w, l, ng, why=''):
    b = 'VSS' if kind == 'n' else 'VDD'
    model = 'sg13_lv_nmos' if kind == 'n' else 'sg13_lv_pmos'
    line = '%s %s %s %s %s %s w=%gu l=%gu ng=%d %s' % (name, d, g, s, b, model, w, l, ng, geo(w, ng))
    out.append(line + ('  ; ' + why if why else ''))
def r(name, a, b, kind, w, l, why=''):
    out.append('%s %s %s VSS %s w=%gu l=%gu' % (name, a, b, kind, w, l) + ('  ; ' + why if why else ''))
def t(text=''):
    out.append(text)

t('* typed out by tools/tail_netlist.py, which holds the sizes and their reasons')
t('.subckt tail VDD VSS CS VCTRL FS EN IB B0 B1 B2')
t()
t('* control logic')
m('xenb_n', 'enb', 'EN', 'VSS', 'n', 0.5, 0.13, 1, 'minimum inverter')
m('xenb_p', 'enb', 'EN', 'VDD', 'p', 1, 0.13, 1)
m('xfsenb_n1', 'fsenb', 'FS', 'nand_mid', 'n', 1, 0.13, 1, 'stacked pair doubled')
m('xfsenb_n2', 'nand_mid', 'EN', 'VSS', 'n', 1, 0.13, 1)
m('xfsenb_p1', 'fsenb', 'FS', 'VDD', 'p', 1, 0.13, 1)
m('xfsenb_p2', 'fsenb', 'EN', 'VDD', 'p', 1, 0.13, 1)
m('xfsen_n', 'fsen', 'fsenb', 'VSS', 'n', 2, 0.13, 1, 'drives the large switches')
m('xfsen_p', 'fsen', 'fsenb', 'VDD', 'p', 4, 0.13, 2)
m('xrun_n1', 'run', 'FS', 'VSS', 'n', 0.5, 0.13, 1)
m('xrun_n2', 'run', 'enb', 'VSS', 'n', 0.5, 0.13, 1)
m('xrun_p1', 'nor_mid', 'FS', 'VDD', 'p', 2, 0.13, 1, 'stacked pair doubled')
m('xrun_p2', 'run', 'enb', 'nor_mid', 'p', 2, 0.13, 1)
m('xrunb_n', 'runb', 'run', 'VSS', 'n', 2, 0.13, 1, 'drives the large switches')
m('xrunb_p', 'runb', 'run', 'VDD', 'p', 4, 0.13, 2)
t()
t('* bias input')
m('xmb', 'IB', 'IB', 'VSS', 'n', 4, 1, 2, '10 ua a finger, long for matching')
m('xmb_off', 'IB', 'enb', 'VSS', 'n', 1, 0.13, 1)
t()
t('* bias line in normal run')
m('xrun_tgn', 'IB', 'run', 'nrun', 'n', 1, 0.13, 1)
m('xrun_tgp', 'IB', 'runb', 'nrun', 'p', 1, 0.13, 1)
m('xrun_off', 'nrun', 'runb', 'VSS', 'n', 0.5, 0.13, 1)
t()
t('* bias line in fast-start')
m('xpre_tgn', 'IB', 'fsen', 'npre', 'n', 1, 0.13, 1)
m('xpre_tgp', 'IB', 'fsenb', 'npre', 'p', 1, 0.13, 1)
m('xpre_off', 'npre', 'fsenb', 'VSS', 'n', 0.5, 0.13, 1)
t()
t('* v-to-i, run only')
t('* the code switches in 0.2, 0.4 and 0.8 of the base group: the core gives less amplitude per ma in the')
t('* lower bands, and the larger gm holds the loop gain there')
t('* the group clamps bound the tail at 1.9 to 3.3 ma at code 0 and 3.5 to 5.2 ma at code 7 over the')
t('* corners, 1.2 to 1.7 times the settled need')
out.append('xcv VCTRL VSS cap_cmim w=77.5u l=77.5u  ; 9 pf, with the ota output a pole at 85 to 140 khz, twice the crossover')
for name, share, bit in [('', 1, 'EN'), ('_b0', 0.2, 'B0'), ('_b1', 0.4, 'B1'), ('_b2', 0.8, 'B2')]:
    first = name == ''
    fingers = round(10*share)
    m('xmv' + name, 'pa', 'VCTRL', 'sv' + name, 'n', 16*share, 1, fingers, 'moderate inversion, vctrl settles from 0.33 v at ff_hot to 0.68 v at ss_cold' if first else '')
    r('xrv' + name, 'sv' + name, 'sw' + name, 'rppd', 4*share, 38, '2.5 kohm sets the v-to-i gm' if first else '')
    m('xsv' + name, 'sw' + name, bit, 'nv' + name, 'n', 16*share, 0.13, fingers, 'always on, matches the code switches' if first else '')
    m('xmlim' + name, 'nv' + name, 'nrun', 'VSS', 'n', 18*share, 1, fingers, 'clamp, 90 ua' if first else '')
t()
t('* pedestal and band step')
t('* the step is 2.5 ua an lsb in run and 10 ua in fast-start, where the v-to-i is off')
m('xmped', 'pa', 'nrun', 'VSS', 'n', 6, 1, 3, 'pedestal, 30 ua')
m('xmpre', 'pa', 'npre', 'VSS', 'n', 16, 1, 8, 'preset, 80 ua, the need of code 0')
for bit, units in [(0, 1), (1, 2), (2, 4)]:
    m('xsw%d' % bit, 'pa', 'B%d' % bit, 'cd%d' % bit, 'n', 2 if bit < 2 else 4, 0.13, 1)
    m('xmcd%d' % bit, 'cd%d' % bit, 'IB', 'VSS', 'n', 0.5*units, 1, 1, '%g ua' % (2.5*units))
    m('xmcf%d' % bit, 'cd%d' % bit, 'npre', 'VSS', 'n', 1.5*units, 1, 1, '%g ua' % (7.5*units))
t()
t('* pmos mirror, 1:2 into the input branch, 1:20 into the copy')
m('xpa', 'pa', 'pa', 'VDD', 'p', 64, 0.2, 16, 'low density for headroom at 1.08 v')
m('xpa_off', 'pa', 'EN', 'VDD', 'p', 1, 0.13, 1)
m('xpc', 'gin', 'pa', 'VDD', 'p', 128, 0.2, 32)
m('xpd_tgn', 'pa', 'fsen', 'pd', 'n', 10, 0.13, 1, 'charges the xpd gate in ns')
m('xpd_tgp', 'pa', 'fsenb', 'pd', 'p', 20, 0.13, 2)
m('xpd_off', 'pd', 'fsen', 'VDD', 'p', 1, 0.13, 1)
m('xpd', 'pcopy', 'pd', 'VDD', 'p', 1280, 0.2, 320, 'preset copy, 1.6 ma at code 0 and 3 ma at code 7')
t()
t('* input branch')
m('xmi', 'gin', 'gin', 'si', 'n', 180, 0.5, 18, 'one output unit')
r('xri', 'si', 'VSS', 'rppd', 2, 4, 'about 550 ohm, one output unit')
m('xgin_off', 'gin', 'enb', 'VSS', 'n', 10, 0.13, 2, 'also empties cf through xsh')
t()
t('* gate filter')
r('xrf', 'gin', 'ng', 'rppd', 0.5, 385, 'about 200 kohm, rppd so rfcf and the crossover hold at 125 c')
m('xcf', 'VSS', 'ng', 'VSS', 'n', 6600, 2, 660, 'about 150 pf for rfcf near 30 us, short l for low channel noise')
t('* rf is shorted while run is low. when open, the junctions of the switch on ng still leak into it, and')
t('* their shot noise reaches the output: about 1.2 pa/rthz at ff_hot, code 7, so the switch is kept small')
m('xsh_n', 'gin', 'runb', 'ng', 'n', 100, 0.13, 10, 'passes mid-rail at 1.08 v')
m('xsh_p', 'gin', 'run', 'ng', 'p', 200, 0.13, 20)
t()
t('* pre-charge copy, ten input branches')
m('xmc', 'pcopy', 'pcopy', 'sc', 'n', 1800, 0.5, 180)
r('xrc', 'sc', 'VSS', 'rppd', 20, 4, 'about 55 ohm')
m('xcp_n', 'pcopy', 'fsen', 'gin', 'n', 300, 0.13, 30, 'wide, passes mid-rail at 1.08 v')
m('xcp_p', 'pcopy', 'fsenb', 'gin', 'p', 600, 0.13, 60)
t()
t('* output device, ten units for the common-centroid layout')
t('* at gm*r near 2.5 the output carries the device noise over (1 + gm*r)^2 and about half of the')
t('* resistor\'s 4kT/R, not all of it. at 1 mhz the device\'s 1/f noise is still about its thermal noise')
for k in range(10):
    m('xmo%d' % k, 'CS', 'ng', 'so%d' % k, 'n', 180, 0.5, 18, 'gm/id near 18 at 3 ma' if k == 0 else '')
for k in range(10):
    r('xro%d' % k, 'so%d' % k, 'VSS', 'rppd', 2, 4, 'about 550 ohm, 0.18 v at the 3.2 ma need of code 7' if k == 0 else '')
t()
t('* wire loads')
for net, c in [('CS', '50f'), ('ng', '50f'), ('gin', '20f'), ('pa', '20f'), ('pcopy', '50f')]:
    out.append('xw_%s %s VSS cparasitic c=%s' % (net.lower(), net, c))
t('.ends tail')
Path(__file__).resolve().parent.parent.joinpath('cells', 'tail.sp').write_text('\n'.join(out) + '\n')
