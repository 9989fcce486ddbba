pump alone at DC: the output current with UP on and with DN on, at every trim code, vctrl 0.60 V

* SUPPLIES AND CONTROLS
* the bias block's pump reference current at the corner comes in as icp, as the pump bench measures it
vdd VDD 0 {vdd}
v_en en 0 {vdd}
iref VDD ib {icp}
v_vmid vmid 0 {vmid}
v_fast fast 0 0
v_t0 t0 0 0
v_t1 t1 0 0
v_up up 0 0
v_upb upb 0 {vdd}
v_dn dn 0 0
v_dnb dnb 0 {vdd}

* PUMP
* the output and the boost node held at vctrl; the current into vout is the pump's output current
xpump VDD 0 en t0 t1 ib up upb dn dnb vmid out fast boost pump
vout out 0 {vctrl}
vboost boost 0 {vctrl}

.csparam vdd_c={vdd}

.control
set num_threads=1
option rshunt=1e12
compose t0_codes values 0 1 0 1
compose t1_codes values 0 0 1 1
let code = 0
while code < 4
  let t0_v = vdd_c * t0_codes[code]
  let t1_v = vdd_c * t1_codes[code]
  let high = vdd_c
  alter v_t0 dc = $&t0_v
  alter v_t1 dc = $&t1_v
  alter v_up dc = $&high
  alter v_upb dc = 0
  alter v_dn dc = 0
  alter v_dnb dc = $&high
  op
  let up_a = i(vout)
  echo "trim_up $&code $&up_a"
  alter v_up dc = 0
  alter v_upb dc = $&high
  alter v_dn dc = $&high
  alter v_dnb dc = 0
  op
  let dn_a = -i(vout)
  echo "trim_dn $&code $&dn_a"
  let code = code + 1
end
.endc
.end
