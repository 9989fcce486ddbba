oscillator tank at rest: resonance against vctrl, and the oscillator's load on vctrl

* SUPPLIES
vddo VDDO 0 {vdd_osc}
vddc VDDC 0 {vdd_cml}
vdd VDD 0 {vdd}

* CONTROLS
v_en en_src 0 {vdd}
r_en en_src en 1k
v_b0 b0_src 0 {b0*vdd}
r_b0 b0_src b0 1k
v_b1 b1_src 0 {b1*vdd}
r_b1 b1_src b1 1k
v_b2 b2_src 0 {b2*vdd}
r_b2 b2_src b2 1k

* OSCILLATOR WITH THE TOP'S LOADS
xbias VDDC VDD 0 en vmid icp ivco ibuf ipsc ic2c iob bias
xcoil tp tn VDDO coil
xvco VDDO VDD 0 en b0 b1 b2 vctrl vmid ivco tp tn vco
xvcobuf VDDC VDD 0 en ibuf tp tn bp bn vcobuf
cw_tp tp 0 8f
cw_tn tn 0 8f
cw_bp bp 0 10f
cw_bn bn 0 10f

* diode loads stand for the blocks that the bias feeds and this deck leaves out
xicp icp icp 0 0 sg13_hv_nmos w=20u l=1u
xipsc ipsc ipsc 0 0 sg13_hv_nmos w=20u l=1u
xic2c ic2c ic2c 0 0 sg13_hv_nmos w=20u l=1u
xiob iob iob 0 0 sg13_hv_nmos w=20u l=1u

* PROBES
* a differential current into the tank, and vctrl from a source; each analysis uses one of them
iinj tn tp dc 0 ac 0
vprobe vctrl 0 dc {vctrl} ac 1

.csparam points={points}
.csparam level_high={vdd}
.csparam f_low={f_low}
.csparam f_high={f_high}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option rshunt=1e12
ac lin 1 1meg 1meg
let c_vctrl = -imag(i(vprobe)) / (2 * pi * 1e6)
print c_vctrl
alter @vprobe[acmag] = 0
alter @iinj[acmag] = 1
set appendwrite
* every band, lowest first, each over the landing range; each operating point starts from the last one
foreach high 0 1
  let level_b2 = $high * $&level_high
  alter v_b2 dc = $&level_b2
  foreach middle 0 1
    let level_b1 = $middle * $&level_high
    alter v_b1 dc = $&level_b1
    foreach low 0 1
      let level_b0 = $low * $&level_high
      alter v_b0 dc = $&level_b0
      foreach level 0.40 0.50 0.60 0.70 0.80
        alter vprobe dc = $level
        ac lin $&points $&f_low $&f_high
        let z_re = real(v(tp) - v(tn))
        let z_im = imag(v(tp) - v(tn))
        wrdata tank.txt z_re z_im
      end
    end
  end
end
.endc
.end
