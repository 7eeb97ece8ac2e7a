* Host board channel: 48 cm coupled differential trace and a connector

* trace, per metre unless noted
* Odd-mode impedance and delay are set at 1 GHz, after the skin and
* dielectric branches have taken their share of L and C. rskin is trimmed
* for 14.25 dB differential loss at 1 GHz with the connector.
.param trace_twopi = 6.283185307
.param trace_length = 0.48
.param trace_step = {trace_length/160}
.param trace_z0 = 50
.param trace_delay = 6.667n
.param trace_coupling = 0.1
.param trace_rdc = 13
.param trace_rskin = 276
.param trace_tand = 0.025

* Skin effect is four R-L branches with corners a factor 6 apart from
* 10 MHz, each resistance set by the square root of its corner. The 1.1346
* puts their real part at exactly rskin at 1 GHz, where their reactance is
* 0.6762 of it, and lext gives up that internal inductance.
.param trace_rbranch = {trace_rskin/1.1346*trace_step}
.param trace_linternal = {trace_rskin*0.6762/(trace_twopi*1g)}
.param trace_lext = {(trace_z0*trace_delay - trace_linternal)/(1 - trace_coupling)}

* Dielectric loss is four R-C branches with corners a decade apart from
* 10 MHz, all of one capacitance. A farad of branch gives G/omega = 0.7080
* and adds 1.5001 F at 1 GHz, so the fixed capacitor gives that up and the
* loss tangent is exact at 1 GHz.
* The mutual capacitance follows the inductive coupling, so odd and even
* modes travel at one speed, as in a stripline.
.param trace_codd = {trace_delay/trace_z0}
.param trace_cself = {trace_codd*(1 - trace_coupling)/(1 + trace_coupling)}
.param trace_cmutual = {trace_cself*trace_coupling/(1 - trace_coupling)}
.param trace_cbranch_self = {trace_tand*trace_cself/0.7080*trace_step}
.param trace_cbranch_mutual = {trace_tand*trace_cmutual/0.7080*trace_step}
.param trace_cfixed_self = {trace_cself*(1 - 1.5001/0.7080*trace_tand)*trace_step}
.param trace_cfixed_mutual = {trace_cmutual*(1 - 1.5001/0.7080*trace_tand)*trace_step}

* 3 mm section, 20 ps, a tenth of a wavelength at 5 GHz
.subckt trace_section in_p in_n out_p out_n

* conductor, side p
rdcp in_p sp0 {trace_rdc*trace_step}
rs1p sp0 sp1 {trace_rbranch*sqrt(10e6/1g)}
ls1p sp0 sp1 {trace_rbranch*sqrt(10e6/1g)/(trace_twopi*10e6)}
rs2p sp1 sp2 {trace_rbranch*sqrt(60e6/1g)}
ls2p sp1 sp2 {trace_rbranch*sqrt(60e6/1g)/(trace_twopi*60e6)}
rs3p sp2 sp3 {trace_rbranch*sqrt(360e6/1g)}
ls3p sp2 sp3 {trace_rbranch*sqrt(360e6/1g)/(trace_twopi*360e6)}
rs4p sp3 sp4 {trace_rbranch*sqrt(2.16g/1g)}
ls4p sp3 sp4 {trace_rbranch*sqrt(2.16g/1g)/(trace_twopi*2.16g)}
lp sp4 out_p {trace_lext*trace_step}

* conductor, side n
rdcn in_n sn0 {trace_rdc*trace_step}
rs1n sn0 sn1 {trace_rbranch*sqrt(10e6/1g)}
ls1n sn0 sn1 {trace_rbranch*sqrt(10e6/1g)/(trace_twopi*10e6)}
rs2n sn1 sn2 {trace_rbranch*sqrt(60e6/1g)}
ls2n sn1 sn2 {trace_rbranch*sqrt(60e6/1g)/(trace_twopi*60e6)}
rs3n sn2 sn3 {trace_rbranch*sqrt(360e6/1g)}
ls3n sn2 sn3 {trace_rbranch*sqrt(360e6/1g)/(trace_twopi*360e6)}
rs4n sn3 sn4 {trace_rbranch*sqrt(2.16g/1g)}
ls4n sn3 sn4 {trace_rbranch*sqrt(2.16g/1g)/(trace_twopi*2.16g)}
ln sn4 out_n {trace_lext*trace_step}

kpn lp ln {trace_coupling}

* dielectric, side p to ground
cp out_p 0 {trace_cfixed_self}
rd1p out_p dp1 {1/(trace_twopi*10e6*trace_cbranch_self)}
cd1p dp1 0 {trace_cbranch_self}
rd2p out_p dp2 {1/(trace_twopi*100e6*trace_cbranch_self)}
cd2p dp2 0 {trace_cbranch_self}
rd3p out_p dp3 {1/(trace_twopi*1g*trace_cbranch_self)}
cd3p dp3 0 {trace_cbranch_self}
rd4p out_p dp4 {1/(trace_twopi*10g*trace_cbranch_self)}
cd4p dp4 0 {trace_cbranch_self}

* dielectric, side n to ground
cn out_n 0 {trace_cfixed_self}
rd1n out_n dn1 {1/(trace_twopi*10e6*trace_cbranch_self)}
cd1n dn1 0 {trace_cbranch_self}
rd2n out_n dn2 {1/(trace_twopi*100e6*trace_cbranch_self)}
cd2n dn2 0 {trace_cbranch_self}
rd3n out_n dn3 {1/(trace_twopi*1g*trace_cbranch_self)}
cd3n dn3 0 {trace_cbranch_self}
rd4n out_n dn4 {1/(trace_twopi*10g*trace_cbranch_self)}
cd4n dn4 0 {trace_cbranch_self}

* dielectric between the sides
cpn out_p out_n {trace_cfixed_mutual}
rd1m out_p dm1 {1/(trace_twopi*10e6*trace_cbranch_mutual)}
cd1m dm1 out_n {trace_cbranch_mutual}
rd2m out_p dm2 {1/(trace_twopi*100e6*trace_cbranch_mutual)}
cd2m dm2 out_n {trace_cbranch_mutual}
rd3m out_p dm3 {1/(trace_twopi*1g*trace_cbranch_mutual)}
cd3m dm3 out_n {trace_cbranch_mutual}
rd4m out_p dm4 {1/(trace_twopi*10g*trace_cbranch_mutual)}
cd4m dm4 out_n {trace_cbranch_mutual}
.ends trace_section

* 160 sections
.subckt trace_2 in_p in_n out_p out_n
x1 in_p in_n m_p m_n trace_section
x2 m_p m_n out_p out_n trace_section
.ends trace_2

.subckt trace_4 in_p in_n out_p out_n
x1 in_p in_n m_p m_n trace_2
x2 m_p m_n out_p out_n trace_2
.ends trace_4

.subckt trace_8 in_p in_n out_p out_n
x1 in_p in_n m_p m_n trace_4
x2 m_p m_n out_p out_n trace_4
.ends trace_8

.subckt trace_16 in_p in_n out_p out_n
x1 in_p in_n m_p m_n trace_8
x2 m_p m_n out_p out_n trace_8
.ends trace_16

.subckt trace_32 in_p in_n out_p out_n
x1 in_p in_n m_p m_n trace_16
x2 m_p m_n out_p out_n trace_16
.ends trace_32

.subckt trace_160 in_p in_n out_p out_n
x1 in_p in_n m1_p m1_n trace_32
x2 m1_p m1_n m2_p m2_n trace_32
x3 m2_p m2_n m3_p m3_n trace_32
x4 m3_p m3_n m4_p m4_n trace_32
x5 m4_p m4_n out_p out_n trace_32
.ends trace_160

* connector and launch vias, about 45 ohm and 23 ps odd mode
.subckt channel_connector in_p in_n out_p out_n
c1p in_p 0 0.2p
c1n in_n 0 0.2p
c1m in_p in_n 25f
rp in_p cp 25m
rn in_n cn 25m
lp cp out_p 1.2n
ln cn out_n 1.2n
kpn lp ln 0.15
c2p out_p 0 0.2p
c2n out_n 0 0.2p
c2m out_p out_n 25f
.ends channel_connector

* Every shunt element returns to node 0, so the deck's ground must be the
* return of the driver and the far end.
.subckt channel in_p in_n out_p out_n
xtrace in_p in_n board_p board_n trace_160
xconnector board_p board_n out_p out_n channel_connector
.ends channel
