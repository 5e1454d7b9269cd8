v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Short-circuit current gain of the cascode core. The emitter current is forced and the emitter is held at AC ground,
and the collector supply and the CB base follow the emitter, so both stay vdd above it as in the LNA.} 20 -420 0 0 0.3 0.3 {}
C {cascode_core.sym} 600 -200 0 0 {name=xdut}
C {devices/lab_pin.sym} 540 -240 0 0 {name=l1 lab=c}
C {devices/lab_pin.sym} 540 -220 0 0 {name=l2 lab=bcb}
C {devices/lab_pin.sym} 540 -200 0 0 {name=l3 lab=bce}
C {devices/lab_pin.sym} 540 -180 0 0 {name=l4 lab=e}
C {devices/lab_pin.sym} 540 -160 0 0 {name=l5 lab=e}
C {devices/ammeter.sym} 100 -300 0 0 {name=Vmeas savecurrent=false}
C {devices/lab_pin.sym} 100 -330 0 0 {name=l6 lab=csup}
C {devices/lab_pin.sym} 100 -270 0 0 {name=l7 lab=c}
C {devices/vcvs.sym} 100 -180 0 0 {name=Ecc value=1}
C {devices/lab_pin.sym} 100 -210 0 0 {name=l8 lab=csup}
C {devices/lab_pin.sym} 100 -150 0 0 {name=l9 lab=xc}
C {devices/lab_pin.sym} 60 -200 0 0 {name=l10 lab=e}
C {devices/lab_pin.sym} 60 -160 0 0 {name=l11 lab=0}
C {devices/vsource.sym} 100 -60 0 0 {name=Vc value=\{vdd\}}
C {devices/lab_pin.sym} 100 -90 0 0 {name=l12 lab=xc}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l13 lab=0}
C {devices/vcvs.sym} 260 -180 0 0 {name=Ecb value=1}
C {devices/lab_pin.sym} 260 -210 0 0 {name=l14 lab=bcb}
C {devices/lab_pin.sym} 260 -150 0 0 {name=l15 lab=xb}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l16 lab=e}
C {devices/lab_pin.sym} 220 -160 0 0 {name=l17 lab=0}
C {devices/vsource.sym} 260 -60 0 0 {name=Vcb value=\{vdd\}}
C {devices/lab_pin.sym} 260 -90 0 0 {name=l18 lab=xb}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l19 lab=0}
C {devices/vsource.sym} 400 -60 0 0 {name=Vbase value="dc 0 ac 1"}
C {devices/lab_pin.sym} 400 -90 0 0 {name=l20 lab=bce}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l21 lab=0}
C {devices/isource.sym} 760 -60 0 0 {name=Ibias value="dc 1m"}
C {devices/lab_pin.sym} 760 -90 0 0 {name=l22 lab=e}
C {devices/lab_pin.sym} 760 -30 0 0 {name=l23 lab=0}
C {devices/capa.sym} 880 -60 0 0 {name=Cground value=1 m=1}
C {devices/lab_pin.sym} 880 -90 0 0 {name=l24 lab=e}
C {devices/lab_pin.sym} 880 -30 0 0 {name=l25 lab=0}
C {devices/code_shown.sym} 20 40 0 0 {name=sweep only_toplevel=true value="
.control
set noaskquit
set num_threads=1
echo * emitter current, collector current, unity current-gain frequency > ft_points.txt
foreach ie 2e-3 4e-3 6e-3 8e-3 10e-3 11e-3 12e-3 13e-3 14e-3 15e-3 16e-3 17e-3 18e-3 20e-3 22e-3 24e-3
  alter ibias dc = $ie
  op
  let icollector = abs(i(vmeas))
  set collector = \\"$&icollector\\"
  ac dec 50 1e9 1e12
  let h21 = mag(i(vmeas) / i(vbase))
  meas ac funity when h21=1 fall=1
  echo $ie $collector $&funity >> ft_points.txt
  destroy all
end
.endc
"}
