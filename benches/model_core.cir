* model blocks: converter, mirror and C1 (the drawn core)
.include $header
.include $netlist
.param vout_level=2.0 charging=1 code=0 ramp_level=$ramp vm_level=$vm en_level=0 force=20u
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* supplies and enable, bias currents as the bias cell gives them
vvdd vdd 0 {vdd}
ven en_src 0 {en_level*vdd}
ren en_src en_h 1k
ibc vdd ib_conv $ib_conv
ibm vdd ib_mir $ib_mir

* Vout from the amplifier's output impedance, the core's loop closed as in the whole circuit
vout vout_src 0 {vout_level}
rout vout_src vout 100
vs1 s1_src 0 {charging*vdd}
rs1 s1_src s1 1k
vs2 s2_src 0 {(1-charging)*vdd}
rs2 s2_src s2 1k
vvm vm_src 0 {vm_level}
rvm vm_src vm 1k
vt4 trim4_h 0 {bit4*vdd}
vt3 trim3_h 0 {bit3*vdd}
vt2 trim2_h 0 {bit2*vdd}
vt1 trim1_h 0 {bit1*vdd}
vt0 trim0_h 0 {bit0*vdd}

* ramp held mid-window by a source that also drives the AC test
vramp ramp 0 dc {ramp_level} ac 1
xcore vout vs vs ramp s1 s2 vm trim0_h trim1_h trim2_h trim3_h trim4_h ib_conv ib_mir en_h vdd 0 tvfc_core

* Every operating point here ends in gmin stepping, because the off trim plates float, so the
* direct Newton attempt is skipped.
.options noopiter

* a current into vs in power-down, for Rs alone
iforce 0 vs {force}

.control
save vs vout vramp#branch

* Rs from the core in power-down
op
let value = v(vs)/20u
echo "rs = $$&value"
alterparam en_level=1
alterparam force=0

* charge and discharge current, and vs, over the range of Vout
reset
dc vout $vout_low $vout_high $vout_step
let index = 0
while index < length(v(vs))
  let value = v(vs)[index]
  echo "vs_$$&index = $$&value"
  let value = v(vout)[index]
  echo "vout_$$&index = $$&value"
  let value = i(vramp)[index]
  echo "ic_$$&index = $$&value"
  let index = index + 1
end
alter vs1 dc=0
alter vs2 dc=$vsupply
dc vout $vout_low $vout_high $vout_step
let index = 0
while index < length(v(vs))
  let value = -i(vramp)[index]
  echo "id_$$&index = $$&value"
  let index = index + 1
end

* C1 at codes of one and two bits from the ramp's admittance at 100 kHz, where the series
* resistance is negligible, and the series resistance at 1 MHz, where it is not
* The bits are set with alter, because a reset for each code costs more than the AC itself, and one
* AC gives both frequencies (100 kHz steps, the first and the tenth point), because each AC costs
* an operating point.
alter vs1 dc=$vsupply
alter vs2 dc=0
alter vout dc=$vref
foreach trial $codes
  let word = $$trial
  let bit = word - 2*floor(word/2)
  alter vt0 dc = $vsupply*bit
  let word = floor(word/2)
  let bit = word - 2*floor(word/2)
  alter vt1 dc = $vsupply*bit
  let word = floor(word/2)
  let bit = word - 2*floor(word/2)
  alter vt2 dc = $vsupply*bit
  let word = floor(word/2)
  let bit = word - 2*floor(word/2)
  alter vt3 dc = $vsupply*bit
  let word = floor(word/2)
  alter vt4 dc = $vsupply*word
  ac lin 10 100k 1meg
  let admittance = -i(vramp)
  let value = imag(admittance[0])
  echo "y_100k_$$trial = $$&value"
  foreach other $rz_codes
    if $$trial = $$other
      let value = real(admittance[9])
      echo "g_1meg_$$trial = $$&value"
    end
  end
end
.endc
.end
