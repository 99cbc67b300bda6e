* model block run: trim resistor at every code, from the resistor top at VREF
@includes@

vtop top 0 {vref}
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0
xres top 0 trim0 trim1 trim2 trim3 trim4 trim_resistor

.csparam vdd_level={vdd}
.csparam vref_level={vref}

.control
set num_threads=1
let code = 0
while code < 32
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8) - 2 * floor(code / 16)
  let bit4 = floor(code / 16)
  let level0 = bit0 * vdd_level
  let level1 = bit1 * vdd_level
  let level2 = bit2 * vdd_level
  let level3 = bit3 * vdd_level
  let level4 = bit4 * vdd_level
  alter vt0 dc = $&level0
  alter vt1 dc = $&level1
  alter vt2 dc = $&level2
  alter vt3 dc = $&level3
  alter vt4 dc = $&level4
  op
  let r_ohm = -vref_level / i(vtop)
  echo r_trim_$&code = $&r_ohm
  destroy
  let code = code + 1
end
.endc
.end
