ota loop gain in the integrator network, phi2, phi1 hold and reset
.include spice/integrator.sp

vdda vdda 0 {vdd}
vssa vssa 0 0

* one copy of ota, network, comparator and bias block for each switch state, with the
* switches as the phase generator sets them: 2 = phi2 and phi2e on, 1 = phi1 and phi1e on
* (hold), r = int_reset with phi1 and phi1e on (first gap of a phase); h and l are phi2
* with the output held 150 mV above and below vcm

* bias blocks, iota sinks the ota's bias current and the divider gives vcm
xbias2 vbn2 vbc2 ibias2 vcm2 vrst2 vdda vssa bias
xbias1 vbn1 vbc1 ibias1 vcm1 vrst1 vdda vssa bias
xbiasr vbnr vbcr ibiasr vcmr vrstr vdda vssa bias
xbiash vbnh vbch ibiash vcmh vrsth vdda vssa bias
xbiasl vbnl vbcl ibiasl vcml vrstl vdda vssa bias

* wire estimates as in the analog top
cwi2 ibias2 vssa 10f
cwv2 vcm2 vssa 20f
cwi1 ibias1 vssa 10f
cwv1 vcm1 vssa 20f
cwir ibiasr vssa 10f
cwvr vcmr vssa 20f
cwih ibiash vssa 10f
cwvh vcmh vssa 20f
cwil ibiasl vssa 10f
cwvl vcml vssa 20f

* column and replica lines: 2 pF reservoir and a follower's source resistance (estimate)
vfront front vssa 1.0
rcol2 front col2 100k
ccol2 col2 vssa 2p
rrep2 front rep2 100k
crep2 rep2 vssa 2p
rcol1 front col1 100k
ccol1 col1 vssa 2p
rrep1 front rep1 100k
crep1 rep1 vssa 2p
rcolr front colr 100k
ccolr colr vssa 2p
rrepr front repr 100k
crepr repr vssa 2p
rcolh front colh 100k
ccolh colh vssa 2p
rreph front reph 100k
creph reph vssa 2p
rcoll front coll 100k
ccoll coll vssa 2p
rrepl front repl 100k
crepl repl vssa 2p

* fbp: the reference mux's switch and vref's source (estimate)
vref vrefs vssa 0.3
rfb2 vrefs fbp2 2k
rfb1 vssa fbp1 2k
rfbr vssa fbpr 2k
rfbh vrefs fbph 2k
rfbl vrefs fbpl 2k

* switch controls held statically
vhi hi vssa {vdd}
vlo lo vssa 0

* dc path for the floating virtual ground: resonates with cint below 1 Hz and is
* open above; a resistor of 1 Gohm instead stalls the operating point
ldc2 vg2 out2 1t
ldc1 vg1 out1 1t
* held copies: a source in series with the dc path holds out 150 mV off vg, as charge on cint
* does in a conversion, while the loop keeps vg at vcm
ldch vgh holdh 1t
vholdh holdh outh -0.15
ldcl vgl holdl 1t
vholdl holdl outl 0.15

* phi2: phi2 and phi2e on
vsup2 vdda vdda2 0
xota2 vcm2 vg2 a2 ibias2 vdda2 vssa ota
vinj2 out2 a2 dc 0 ac 1
iinj2 vssa out2 dc 0 ac 0
xnet2 col2 rep2 fbp2 vcm2 vg2 out2 lo hi lo hi hi lo hi lo lo hi vdda vssa integrator_network
xcmp2 out2 vcm2 lo q2 qb2 vdda vssa comparator
cq2 q2 vssa 20f
cqb2 qb2 vssa 20f

* phi2, output 150 mV above vcm
xotah vcmh vgh ah ibiash vdda vssa ota
vinjh outh ah dc 0 ac 1
iinjh vssa outh dc 0 ac 0
xneth colh reph fbph vcmh vgh outh lo hi lo hi hi lo hi lo lo hi vdda vssa integrator_network
xcmph outh vcmh lo qh qbh vdda vssa comparator
cqh qh vssa 20f
cqbh qbh vssa 20f

* phi2, output 150 mV below vcm
xotal vcml vgl al ibiasl vdda vssa ota
vinjl outl al dc 0 ac 1
iinjl vssa outl dc 0 ac 0
xnetl coll repl fbpl vcml vgl outl lo hi lo hi hi lo hi lo lo hi vdda vssa integrator_network
xcmpl outl vcml lo ql qbl vdda vssa comparator
cql ql vssa 20f
cqbl qbl vssa 20f

* phi1 hold: phi1 and phi1e on
xota1 vcm1 vg1 a1 ibias1 vdda vssa ota
vinj1 out1 a1 dc 0 ac 1
iinj1 vssa out1 dc 0 ac 0
xnet1 col1 rep1 fbp1 vcm1 vg1 out1 hi lo hi lo lo hi lo hi lo hi vdda vssa integrator_network
xcmp1 out1 vcm1 lo q1 qb1 vdda vssa comparator
cq1 q1 vssa 20f
cqb1 qb1 vssa 20f

* reset: rstint, phi1 and phi1e on
xotar vcmr vgr ar ibiasr vdda vssa ota
vinjr outr ar dc 0 ac 1
iinjr vssa outr dc 0 ac 0
xnetr colr repr fbpr vcmr vgr outr hi lo hi lo lo hi lo hi hi lo vdda vssa integrator_network
xcmpr outr vcmr lo qr qbr vdda vssa comparator
cqr qr vssa 20f
cqbr qbr vssa 20f

* the sr latches need a side to start from
.nodeset v(q2)={vdd} v(qb2)=0 v(q1)={vdd} v(qb1)=0 v(qr)={vdd} v(qbr)=0
.nodeset v(qh)={vdd} v(qbh)=0 v(ql)={vdd} v(qbl)=0

.control
op
let ota_current_ua = i(vsup2)*1e6
let ota_power_uw = i(vsup2)*v(vdda)*1e6
let ota_offset_uv = (v(vg2)-v(vcm2))*1e6
let ota_high_mv = (v(outh)-v(vcmh))*1e3
let ota_low_mv = (v(outl)-v(vcml))*1e3
print ota_current_ua ota_power_uw ota_offset_uv ota_high_mv ota_low_mv

* voltage injection
ac dec 40 10 1g
let tv2 = -v(a2)/v(out2)
let tv1 = -v(a1)/v(out1)
let tvr = -v(ar)/v(outr)
let va2 = v(a2)
let vin2 = v(vcm2)-v(vg2)
let il2 = -i(vinj2)
let zload2 = v(out2)/il2
let vah = v(ah)
let vinh = v(vcmh)-v(vgh)
let ilh = -i(vinjh)
let zloadh = v(outh)/ilh
let val = v(al)
let vinl = v(vcml)-v(vgl)
let ill = -i(vinjl)
let zloadl = v(outl)/ill

* current injection
alter vinj2 acmag=0
alter vinj1 acmag=0
alter vinjr acmag=0
alter vinjh acmag=0
alter vinjl acmag=0
alter iinj2 acmag=1
alter iinj1 acmag=1
alter iinjr acmag=1
alter iinjh acmag=1
alter iinjl acmag=1
ac dec 40 10 1g
let ti2 = i(vinj2)/(1-i(vinj2))
let ti1 = i(vinj1)/(1-i(vinj1))
let tir = i(vinjr)/(1-i(vinjr))

* middlebrook: 1/(1+t) = 1/(1+tv) + 1/(1+ti)
let t2 = (ac1.tv2*ti2-1)/(ac1.tv2+ti2+2)
let t1 = (ac1.tv1*ti1-1)/(ac1.tv1+ti1+2)
let tr = (ac1.tvr*tir-1)/(ac1.tvr+tir+2)

* ota gain with the phi2 load: the two runs give the output's thevenin gain and
* impedance, v(a2) = gain*vin - zout*iload
let vb2 = v(a2)
let vinb2 = v(vcm2)-v(vg2)
let ilb2 = -i(vinj2)
let gain_open = (ac1.va2*ilb2-ac1.il2*vb2)/(ac1.vin2*ilb2-ac1.il2*vinb2)
let zout = (gain_open*ac1.vin2-ac1.va2)/ac1.il2
let a2 = gain_open*ac1.zload2/(ac1.zload2+zout)

* the same at the held outputs
let vbh = v(ah)
let vinbh = v(vcmh)-v(vgh)
let ilbh = -i(vinjh)
let gain_openh = (ac1.vah*ilbh-ac1.ilh*vbh)/(ac1.vinh*ilbh-ac1.ilh*vinbh)
let zouth = (gain_openh*ac1.vinh-ac1.vah)/ac1.ilh
let a2high = gain_openh*ac1.zloadh/(ac1.zloadh+zouth)
let vbl = v(al)
let vinbl = v(vcml)-v(vgl)
let ilbl = -i(vinjl)
let gain_openl = (ac1.val*ilbl-ac1.ill*vbl)/(ac1.vinl*ilbl-ac1.ill*vinbl)
let zoutl = (gain_openl*ac1.vinl-ac1.val)/ac1.ill
let a2low = gain_openl*ac1.zloadl/(ac1.zloadl+zoutl)

let t2re = real(t2)
let t2im = imag(t2)
let t1re = real(t1)
let t1im = imag(t1)
let trre = real(tr)
let trim = imag(tr)
let a2re = real(a2)
let a2im = imag(a2)
let a2highre = real(a2high)
let a2highim = imag(a2high)
let a2lowre = real(a2low)
let a2lowim = imag(a2low)
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt t2re t2im t1re t1im trre trim a2re a2im a2highre a2highim a2lowre a2lowim
.endc
.end
