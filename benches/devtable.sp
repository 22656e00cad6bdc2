* =============================================================================
* devtable.sp    switch device tables, Ron*W and Coff/W
* =============================================================================
* The well junction cards come from the library of the configuration.

* -----------------------------------------------------------------------------
* Finger groups
* -----------------------------------------------------------------------------
* M1 group (4 x 10 um) as drawn in tx_switch, with its share of the well diodes
* and bias resistors of the whole switch (20 groups). The resistors are plain
* R elements of 20 times the value, because a poly resistor 20 times longer
* would also carry 20 times its capacitance and hold gate and wells to ground.
.param ngroups  = 20
.param wf       = 10
.param nf       = 4
.param lg       = 0.5
.param wgroup   = {wf*nf}
.param apw      = {1809/ngroups}
.param ppw      = {188/ngroups}
.param adnw     = {2304/ngroups}
.param pdnw     = {208/ngroups}
.param rgate    = {20k*ngroups}
.param rwell    = {40k*ngroups}

* RX group (6 x 5 um) as drawn for M2 and M3
.param wfrx     = 5
.param nfrx     = 6
.param wgrouprx = {wfrx*nfrx}
.param ngrouprx = 20
.param apwrx    = {1520/ngrouprx}
.param ppwrx    = {156/ngrouprx}
.param adnwrx   = {1763/ngrouprx}
.param pdnwrx   = {168/ngrouprx}
.param rwellrx  = {20k*ngrouprx}

.csparam wgroup   = {wgroup}
.csparam wgrouprx = {wgrouprx}

* -----------------------------------------------------------------------------
* M1 on, Vgs = vdd
* -----------------------------------------------------------------------------
von    d_on   0      dc 0.01
vgon   gb_on  0      dc {vdd}
rg1    gb_on  g_on   {rgate}
xon    d_on g_on 0 pw_on sky130_fd_pr__nfet_g5v0d10v5 w={wgroup} l={lg} nf={nf}
+      ad=11.6 pd=42.32 as=17.4 ps=63.48
rb1    pw_on  0      {rwell}
rd1    dnw_on vdd_on {rwell}
vdnw1  vdd_on 0      dc {vdd}
xdpw1  pw_on  dnw_on pw2dn_junction area={apw} perim={ppw}
xdps1  0      dnw_on ps2dn_junction area={adnw} perim={pdnw}

* -----------------------------------------------------------------------------
* M1 off, gate at 0 through Rg, wells through their resistors
* -----------------------------------------------------------------------------
vtx    tx_off  0       dc 0 ac 1
vant   ant_off 0       dc 0
rg2    0       g_off   {rgate}
xoff   tx_off g_off ant_off pw_off sky130_fd_pr__nfet_g5v0d10v5 w={wgroup} l={lg} nf={nf}
+      ad=11.6 pd=42.32 as=17.4 ps=63.48
rb2    pw_off  0       {rwell}
rd2    dnw_off vdd_off {rwell}
vdnw2  vdd_off 0       dc {vdd}
xdpw2  pw_off  dnw_off pw2dn_junction area={apw} perim={ppw}
xdps2  0       dnw_off ps2dn_junction area={adnw} perim={pdnw}

* -----------------------------------------------------------------------------
* M2 off in TX mode, drain and source at vdd, gate at 0
* -----------------------------------------------------------------------------
vrxd   rxd_off 0      dc {vdd} ac 1
vrxs   rxs_off 0      dc {vdd}
rg3    0       g_rx   {rwellrx}
xbias  rxd_off g_rx rxs_off pw_rx sky130_fd_pr__nfet_g5v0d10v5 w={wgrouprx} l={lg} nf={nfrx}
+      ad=8.7 pd=33.48 as=9.7 ps=43.88
rb3    pw_rx   0      {rwellrx}
rd3    dnw_rx  vdd_rx {rwellrx}
vdnw3  vdd_rx  0      dc {vdd}
xdpw3  pw_rx   dnw_rx pw2dn_junction area={apwrx} perim={ppwrx}
xdps3  0       dnw_rx ps2dn_junction area={adnwrx} perim={pdnwrx}

* -----------------------------------------------------------------------------
* M3, substrate body, on and off
* -----------------------------------------------------------------------------
vsh    d_sh    0 dc 0.01
vgsh   g_sh    0 dc {vdd}
xshon  d_sh g_sh 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wgrouprx} l={lg} nf={nfrx}
+      ad=8.7 pd=33.48 as=9.7 ps=43.88
vshoff d_shoff 0 dc 0 ac 1
xshoff d_shoff 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wgrouprx} l={lg} nf={nfrx}
+      ad=8.7 pd=33.48 as=9.7 ps=43.88

* -----------------------------------------------------------------------------
* Gate and p-well capacitance, passives
* -----------------------------------------------------------------------------
* Read at 10 MHz. The gate is taken at vdd and at 0 and the larger value is
* kept, because the gate resistor charges it across the whole step.
vgc    g_c 0 dc {vdd} ac 1
xgate  0 g_c 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wgroup} l={lg} nf={nf}
+      ad=11.6 pd=42.32 as=17.4 ps=63.48
vpc    pw_c 0 dc 0 ac 1
xwell  0 0 0 pw_c sky130_fd_pr__nfet_g5v0d10v5 w={wgroup} l={lg} nf={nf}
+      ad=11.6 pd=42.32 as=17.4 ps=63.48

* Well diodes reverse biased by vdd, 1000 um^2 with 40 and 400 um of edge
vdw1   dw1 0 dc {vdd} ac 1
xdw1   0 dw1 pw2dn_junction area=1000 perim=40
vdw2   dw2 0 dc {vdd} ac 1
xdw2   0 dw2 pw2dn_junction area=1000 perim=400
vds1   ds1 0 dc {vdd} ac 1
xds1   0 ds1 ps2dn_junction area=1000 perim=40
vds2   ds2 0 dc {vdd} ac 1
xds2   0 ds2 ps2dn_junction area=1000 perim=400

* res_high_po at w = 0.69 um, 10 and 100 um long
vr1    r1 0 dc 1
xr1    r1 0 0 sky130_fd_pr__res_high_po w=0.69 l=10
vr2    r2 0 dc 1
xr2    r2 0 0 sky130_fd_pr__res_high_po w=0.69 l=100

* MIM squares of 10 and 30 um
vc1    c1 0 dc 0 ac 1
xc1    c1 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
vc2    c2 0 dc 0 ac 1
xc2    c2 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.control
op
let ronw = v(d_on)/(-i(von))*wgroup
let ronrxw = v(d_sh)/(-i(vsh))*wgrouprx
let ra = -1/i(vr1)
let rb = -1/i(vr2)
let rpa = (rb - ra)/90
let rpb = ra - 10*rpa
set ronw = $&ronw
set ronrxw = $&ronrxw
set rpa = $&rpa
set rpb = $&rpb

* Series admittance TX to ANT is the current into the grounded ANT source
ac lin 1 2.44e9 2.44e9
let w = 2*pi*2.44e9
let yser = i(vant)
let yin = -i(vtx)
let coffw = imag(yser)/w/wgroup*1e15
let qoff = imag(yser)/real(yser)
let cshuntw = imag(yin - yser)/w/wgroup*1e15
let yser2 = i(vrxs)
let yin2 = -i(vrxd)
let coff2w = imag(yser2)/w/wgrouprx*1e15
let cshunt2w = imag(yin2 - yser2)/w/wgrouprx*1e15
let coff3w = imag(-i(vshoff))/w/wgrouprx*1e15
let qoff3 = imag(-i(vshoff))/real(-i(vshoff))
set coffw = $&coffw
set qoff = $&qoff
set cshuntw = $&cshuntw
set coff2w = $&coff2w
set cshunt2w = $&cshunt2w
set coff3w = $&coff3w
set qoff3 = $&qoff3

ac lin 1 1e7 1e7
let w = 2*pi*1e7
let cgonw = imag(-i(vgc))/w/wgroup*1e15
let cjpww = imag(-i(vpc))/w/wgroup*1e15
let cpwdn1 = imag(-i(vdw1))/w*1e15
let cpwdn2 = imag(-i(vdw2))/w*1e15
let cpsdn1 = imag(-i(vds1))/w*1e15
let cpsdn2 = imag(-i(vds2))/w*1e15
let pwdnp = (cpwdn2 - cpwdn1)/360
let pwdna = (cpwdn1 - 40*pwdnp)/1000
let psdnp = (cpsdn2 - cpsdn1)/360
let psdna = (cpsdn1 - 40*psdnp)/1000
let cmim1 = imag(-i(vc1))/w*1e15
let cmim2 = imag(-i(vc2))/w*1e15
let mimp = (cmim2/900 - cmim1/100)/(4*30/900 - 4*10/100)
let mima = cmim1/100 - mimp*4*10/100
set cgonw = $&cgonw
set cjpww = $&cjpww
set pwdna = $&pwdna
set pwdnp = $&pwdnp
set psdna = $&psdna
set psdnp = $&psdnp
set mima = $&mima
set mimp = $&mimp

alter vgc dc = 0
ac lin 1 1e7 1e7
let cgoffw = imag(-i(vgc))/(2*pi*1e7)/wgroup*1e15
set cgoffw = $&cgoffw

echo "ron_w_ohm_um = $ronw"
echo "coff_w_ff_um = $coffw"
echo "qoff = $qoff"
echo "cshunt_w_ff_um = $cshuntw"
echo "cg_on_w_ff_um = $cgonw"
echo "cg_off_w_ff_um = $cgoffw"
echo "cj_pw_w_ff_um = $cjpww"
echo "ron_rx_w_ohm_um = $ronrxw"
echo "coff_bias_w_ff_um = $coff2w"
echo "cshunt_bias_w_ff_um = $cshunt2w"
echo "coff3_w_ff_um = $coff3w"
echo "qoff3 = $qoff3"
echo "pw2dn_area_ff_um2 = $pwdna"
echo "pw2dn_perim_ff_um = $pwdnp"
echo "ps2dn_area_ff_um2 = $psdna"
echo "ps2dn_perim_ff_um = $psdnp"
echo "hpo_ohm_per_um = $rpa"
echo "hpo_head_ohm = $rpb"
echo "mim_area_ff_um2 = $mima"
echo "mim_perim_ff_um = $mimp"
.endc
.end
