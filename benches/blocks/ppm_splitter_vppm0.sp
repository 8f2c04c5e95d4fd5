* ppm_splitter OOK with VPPM tied low
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.option method=gear reltol=1e-4

* The xschem netlist keeps its .subckt lines commented, so the cell is wrapped here.
.subckt splitter TRIG DATA MODE GATE PD VPPM TOUT VDD VSS
.include build/xschem/ppm_splitter.spice
.ends

* delay line input stand-in
.subckt line_input A VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
C1 A VSS 10f
.ends


* supplies, the load on its own so the energy counts the splitter alone
vdd vdd 0 1.2
vload vload 0 1.2

* bench drive through 50 ohm with 50 ps edges
vtrig trig_src 0 pulse(0 1.2 4.0n 50p 50p 2.45n 5.0n)
rtrig trig_src trig 50
vdata data_src 0 pwl(0 0 14.15n 0 14.2n 1.2 19.15n 1.2 19.2n 0 24.15n 0 24.2n 1.2
+ 29.15n 1.2 29.2n 0 34.15n 0 34.2n 1.2 39.15n 1.2 39.2n 0 44.15n 0 44.2n 1.2
+ 49.15n 1.2 49.2n 0 54.15n 0 54.2n 1.2 59.15n 1.2 59.2n 0 64.15n 0 64.2n 1.2
+ 69.15n 1.2 69.2n 0 74.15n 0 74.2n 1.2 79.15n 1.2 79.2n 0 84.15n 0 84.2n 1.2)
rdata data_src data 50
vmode mode_src 0 0
rmode mode_src mode 50
vgate gate_src 0 1.2
rgate gate_src gate 50
vpd pd_src 0 pwl(0 1.2 0.5n 1.2 0.55n 0)
rpd pd_src pd 50
vppm vppm_src 0 0.0
rppm vppm_src vppm 1k

xdut trig data mode gate pd vppm tout vdd 0 splitter
xload tout vload 0 line_input

.control
  set num_threads=1
  save v(trig) v(tout) i(vdd)
  let failed = 0

  * on-off keying
  tran 10p 94n
  let per = 5n
  let t0 = 4n
  let split = 0.45n
  let nper = 18
  let vth = 0.6
  compose expect values 0 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1

  let n = length(time)
  let up = (v(tout)[1,n-1] gt vth) - (v(tout)[0,n-2] gt vth)
  let up = up gt 0.5
  let tt = time[1,n-1]
  let errors = 0
  let edges = 0
  let k = 0
  while k < nper
    let ta = t0 + k * per
    let early_win = (tt ge ta) and (tt lt ta + split)
    let late_win = (tt ge ta + split) and (tt lt ta + per)
    let count_early = mean(up * early_win) * (n - 1)
    let count_late = mean(up * late_win) * (n - 1)
    let edges = edges + count_early + count_late
    let want = expect[k]
    let bad = 0
    if want = 0
      if count_early + count_late > 0.5
        let bad = 1
      end
    end
    if want = 1
      if (abs(count_early - 1) > 0.5) or (count_late > 0.5)
        let bad = 1
      end
    end
    if want = 2
      if (count_early > 0.5) or (abs(count_late - 1) > 0.5)
        let bad = 1
      end
    end
    if bad > 0
      echo "slot miss in period $&k: early $&count_early late $&count_late expected $&want"
      let errors = errors + 1
    end
    let k = k + 1
  end
  echo "ook_slot_errors = $&errors"
  echo "ook_edges = $&edges"

  * TRIG to TOUT in period 11
  let t_trig = -1
  let t_out = -1
  meas tran t_trig when v(trig)=vth rise=1 td=58.8n
  meas tran t_out when v(tout)=vth rise=1 td=59n
  if (t_trig < 0) or (t_out < 0)
    echo "error: ook_early_delay not measured"
    let failed = failed + 1
  end
  let ook_early_delay = t_out - t_trig
  echo "ook_early_delay = $&ook_early_delay"

  echo "failed_measures = $&failed"
.endc
.end
