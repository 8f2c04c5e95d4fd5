bias_mirror operating point, IREF pin and tap current at typical

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.option method=gear reltol=1e-4

* xschem leaves the top-level .subckt line commented, so the cells are wrapped here
.subckt bias_mirror IREF PD VBN VBNC VBP VBPC VDD VSS
.include build/xschem/bias_mirror.spice
.ends
.subckt switched_source PG NG VBP VBPC VBN VBNC LINE VDD VSS
.include build/xschem/switched_source.spice
.ends

* For another corner, change the three sections, .temp, vsupply and supply together.
.param vsupply=1.2

vdd vdd 0 {vsupply}
vref vref 0 {vsupply}
vpd pd 0 0

* bench reference: the harness's PMOS mirror on its own supply
irefsrc rd 0 50u
xref1 rd rd vref vref sg13_lv_pmos w=40u l=0.5u ng=4
xref2 irefout rd vref vref sg13_lv_pmos w=40u l=0.5u ng=4
viref irefout iref 0

vddbias vdd vddb 0
xbias iref pd vbn vbnc vbp vbpc vddb 0 bias_mirror

* one tap with LINE held by a source, nine idle taps on the rails
vpg pg 0 {vsupply}
vng ng 0 0
vline line 0 {vsupply/2}
xsource pg ng vbp vbpc vbn vbnc line vdd 0 switched_source
vidlepg idlepg 0 {vsupply}
xidle1 idlepg 0 vbp vbpc vbn vbnc line vdd 0 switched_source
xidle2 idlepg 0 vbp vbpc vbn vbnc line vdd 0 switched_source
xidle3 idlepg 0 vbp vbpc vbn vbnc line vdd 0 switched_source
xidle4 idlepg 0 vbp vbpc vbn vbnc line vdd 0 switched_source
xidle5 idlepg 0 vbp vbpc vbn vbnc line vdd 0 switched_source
xidle6 idlepg 0 vbp vbpc vbn vbnc line vdd 0 switched_source
xidle7 idlepg 0 vbp vbpc vbn vbnc line vdd 0 switched_source
xidle8 idlepg 0 vbp vbpc vbn vbnc line vdd 0 switched_source
xidle9 idlepg 0 vbp vbpc vbn vbnc line vdd 0 switched_source

.control
set num_threads=1
let supply = 1.2
let term = supply/2

* awake, both switches off
op
let iref_in = i(viref)
let vpin = v(iref)
let pin_headroom = supply - v(iref)
let ibias_vdd = i(vddbias)
print iref_in vpin pin_headroom ibias_vdd v(vbn) v(vbnc) v(vbp) v(vbpc)
destroy all

* tap current of each polarity at VTERM and VTERM +- 0.1 V
foreach polarity 1 2
  if $polarity = 1
    alter vpg dc = 0
    alter vng dc = 0
  else
    alter vpg dc = $&supply
    alter vng dc = $&supply
  end
  foreach offset -0.1 0 0.1
    alter vline dc = $&term + $offset
    op
    let itap = abs(i(vline))
    echo "polarity $polarity (1 PMOS, 2 NMOS), LINE at VTERM $offset V"
    print itap
    destroy all
  end
end

* power-down
alter vpg dc = $&supply
alter vng dc = 0
alter vline dc = $&term
alter vpd dc = $&supply
op
let iref_pd = i(viref)
let ibias_pd = i(vddbias)
print iref_pd ibias_pd v(vbn) v(vbnc) v(vbp) v(vbpc)
.endc

.end
