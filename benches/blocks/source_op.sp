switched_source operating point and tap capacitance at slow_hot

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.temp 85
.option method=gear reltol=1e-4

* xschem leaves the top-level .subckt line commented, so the cell is wrapped here
.subckt switched_source PG NG VBP VBPC VBN VBNC LINE VDD VSS
.include build/xschem/switched_source.spice
.ends

.param vsupply=1.08

* supplies, gates and bias rails
vdd vdd 0 {vsupply}
vpg pg 0 0
vng ng 0 0
vbp vbp 0 0.3
vbpc vbpc 0 0.1
vbn vbn 0 0.8
vbnc vbnc 0 1.0
vline line 0 {vsupply/2} ac 1
xsource pg ng vbp vbpc vbn vbnc line vdd 0 switched_source

* cascode copies whose terminals follow the cell, to split the line capacitance
* Their drains are driven by their own followers, so their current stays out of vline.
ep3g p3g 0 vbpc 0 1
ep3s p3s 0 xsource.pc 0 1
ep3d p3line 0 line 0 1
vp3d p3d p3line 0
xp3 p3d p3g p3s vdd sg13_lv_pmos w=120u l=0.13u ng=40
en4g n4g 0 vbnc 0 1
en4s n4s 0 xsource.nc 0 1
en4d n4line 0 line 0 1
vn4d n4d n4line 0
xn4 n4d n4g n4s 0 sg13_lv_nmos w=56u l=0.13u ng=20

.control
set num_threads=1
let vsupply = 1.08
let vterm = vsupply/2
let target = 4e-3
let vstack = 0.15
let twopi = 2*3.14159265

* steps 1 and 2 find the gate voltages of the PMOS and NMOS side, steps 3 to 5 report
* side 1 is the PMOS stack pushing into LINE at VTERM + 0.1 V
* side 2 is the NMOS stack pulling from LINE at VTERM - 0.1 V
* side 3 is the idle tap with both switches off and LINE at VTERM
let step = 1
while step <= 5
  let side = step
  if step > 2
    let side = step - 2
  end
  if side = 1
    alter vpg dc = 0
    alter vng dc = 0
    let vline = vterm + 0.1
  end
  if side = 2
    alter vpg dc = vsupply
    alter vng dc = vsupply
    let vline = vterm - 0.1
  end
  if side = 3
    alter vpg dc = vsupply
    alter vng dc = 0
    let vline = vterm
  end
  alter vline dc = vline

  * nested bisection: cascode gate for vstack across switch and source, source gate for 4 mA
  let clow = 0
  let chigh = vsupply
  let outer = 0
  if step > 2
    let outer = 22
  end
  while outer < 22
    let vc = (clow + chigh)/2
    if side = 1
      alter vbpc dc = vc
    else
      alter vbnc dc = vc
    end
    let glow = 0
    let ghigh = vsupply
    let inner = 0
    while inner < 26
      let vg = (glow + ghigh)/2
      if side = 1
        alter vbp dc = vg
      else
        alter vbn dc = vg
      end
      op
      let opcurrent = abs(i(vline))
      set currentstring = "$&opcurrent"
      destroy all
      let current = $currentstring
      if side = 1
        if current > target
          let glow = vg
        else
          let ghigh = vg
        end
      else
        if current > target
          let ghigh = vg
        else
          let glow = vg
        end
      end
      let inner = inner + 1
    end
    op
    if side = 1
      let opdrop = v(vdd) - v(xsource.pc)
    else
      let opdrop = v(xsource.nc)
    end
    set dropstring = "$&opdrop"
    destroy all
    let drop = $dropstring
    if side = 1
      if drop > vstack
        let clow = vc
      else
        let chigh = vc
      end
    else
      if drop > vstack
        let chigh = vc
      else
        let clow = vc
      end
    end
    let outer = outer + 1
  end

  if step > 2
    op
    let idrive = abs(i(vline))
    let vbp = v(vbp)
    let vbpc = v(vbpc)
    let vbn = v(vbn)
    let vbnc = v(vbnc)
    if side = 1
      echo "PMOS side on, LINE at VTERM + 0.1 V"
      let vsource = v(vdd) - v(xsource.ps)
      let vswitch = v(xsource.ps) - v(xsource.pc)
      let vcascode = v(xsource.pc) - v(line)
      let vdsat_cascode = @n.xsource.xm3.nsg13_lv_pmos[vdss]
      print idrive vbp vbpc vbn vbnc vswitch vsource vcascode vdsat_cascode
    end
    if side = 2
      echo "NMOS side on, LINE at VTERM - 0.1 V"
      let vsource = v(xsource.ns)
      let vswitch = v(xsource.nc) - v(xsource.ns)
      let vcascode = v(line) - v(xsource.nc)
      let vdsat_cascode = @n.xsource.xm4.nsg13_lv_nmos[vdss]
      print idrive vbp vbpc vbn vbnc vswitch vsource vcascode vdsat_cascode
    end
    if side = 3
      echo "both switches off, LINE at VTERM"
      print idrive
    end
    destroy all

    ac lin 1 1e9 1e9
    let ctap = real(-imag(i(vline))/(twopi*frequency))
    let cpcascode = real(-imag(i(vp3d))/(twopi*frequency))
    let cncascode = real(-imag(i(vn4d))/(twopi*frequency))
    print cpcascode cncascode ctap
    destroy all
  end
  let step = step + 1
end
.endc

.end
