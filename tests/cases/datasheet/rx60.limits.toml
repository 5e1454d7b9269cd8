# Part of signoff/rx60.limits.toml for tests/test_datasheet.py: its corners, and a binding and a stretch row of
# every kind that the datasheet prints. The mismatch rows take 3 samples here.

kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.71
temp = 85

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 1.89
temp = -40

[[spec]]
name = "s21_60g"
figure = "sp.s21_60g_db"
min = 15
unit = "dB"
about = "forward gain at 60 GHz"
cell = "lna"

[[spec]]
name = "s11_band"
figure = "sp.s11_max_db"
max = -10
unit = "dB"
about = "greatest input reflection from 57 to 66 GHz"
cell = "lna"

[[spec]]
name = "area"
figure = "lna.area_um2"
max = 300000
unit = "um2"
about = "core area, from the bounding box of the LNA's GDS (0.30 mm2)"

[[spec]]
name = "s21_60g_mc"
figure = "sp.s21_60g_db"
min = 15
unit = "dB"
samples = 3
about = "forward gain at 60 GHz in each of 3 fixed-seed mismatch samples"
cell = "lna"

[[spec]]
name = "lv_soa"
figure = "dc.lv_vmax_v"
max = 1.32
unit = "V"
about = "greatest DC voltage between any two terminals of any sg13_lv device"
cell = "lna"

[[spec]]
name = "pdc"
figure = "dc.pdc_mw"
max = 15
unit = "mW"
stretch = true
about = "DC power from the supply at the highest gain code"
cell = "lna"

[[spec]]
name = "ip1db"
figure = "p1db.ip1db_dbm"
min = -25
unit = "dBm"
stretch = true
about = "input-referred 1 dB compression point at 60 GHz, by transient"
cell = "lna"

[[spec]]
name = "k_min"
figure = "sp.k_min"
min = 1
stretch = true
about = "least Rollett K from 1 to 200 GHz"
cell = "lna"

[[spec]]
name = "bias_spread"
figure = "dc.ic1_ma"
max = 0.03
samples = 3
statistic = "sigma/mean"
stretch = true
about = "spread of the stage-1 collector current over 3 fixed-seed mismatch samples"
cell = "lna"
