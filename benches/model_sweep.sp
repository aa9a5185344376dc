Pilnoa model sweep: the Verilog-A model's response at each gain code over the VTUNE window (make sweep)
* tt's numbers in the control block, which reads no .param: tools/model_sweep.py checks them
.param vdd = 1.2
.include pilnoa_model.spice
.include benches/vtune.inc
vdd vdd 0 {vdd}
vsrc vd 0 dc 0 ac 1
esp ep 0 vd 0 0.5
esn en 0 vd 0 -0.5
.include benches/electrode.inc
.include benches/load.inc
iiref iref 0 dc 500n
vg1 g1 0 0
vg0 g0 0 0
vvt vtune 0 {vtune_high}
vsettle settle 0 dc 0
xdut vdd 0 inp inn outp outn iref g1 g0 vtune settle pilnoa

.control
set num_threads=1
foreach code 0 1 2 3
  let g1v = 0
  let g0v = 0
  if $code = 1
    let g0v = 1.2
  end
  if $code = 2
    let g1v = 1.2
  end
  if $code = 3
    let g1v = 1.2
    let g0v = 1.2
  end
  alter vg1 dc = $&g1v
  alter vg0 dc = $&g0v
  let i = 0
  while i < 26
    let vt = 0.6 - 0.2 + i * 0.02
    alter vvt dc = $&vt
    ac dec 25 1m 1meg
    let h = v(outp) - v(outn)
    wrdata sweep_c{$code}_{$&i}.txt h
    let i = i + 1
  end
end
.endc
.end
