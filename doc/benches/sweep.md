# The sweeps of the sp and noise benches, from make study-sweep on ec0fe16

The CI form sweeps 200 points from 1 to 200 GHz (sp) and 10 points from 57 to 66 GHz (noise), and the finer form 1991 and 91. The LNA study's column comes from its own bench, `studies/lna/bench.spice` and `noise.spice`.

| figure | corner | CI form | LNA study | ten times finer | CI less study | CI less finer |
|---|---|---|---|---|---|---|
| s21_60g_db | typical | 31.1634 | 31.1634 | 31.1634 | +0.0000 | +0.0000 |
| s21_60g_db | slow_hot | 23.5181 | 23.5181 | 23.5181 | +0.0000 | +0.0000 |
| s21_60g_db | fast_cold | 39.0990 | 39.0990 | 39.0990 | +0.0000 | +0.0000 |
| s21_droop_db | typical | 1.4221 | 1.4221 | 1.4368 | +0.0000 | -0.0147 |
| s21_droop_db | slow_hot | 0.9335 | 0.9335 | 0.9489 | +0.0000 | -0.0154 |
| s21_droop_db | fast_cold | 2.5464 | 2.5464 | 2.5464 | +0.0000 | +0.0000 |
| s11_max_db | typical | -18.1224 | -18.1224 | -18.1224 | +0.0000 | +0.0000 |
| s11_max_db | slow_hot | -13.8269 | -13.8269 | -13.8269 | +0.0000 | +0.0000 |
| s11_max_db | fast_cold | -12.9815 | -12.9815 | -12.9815 | +0.0000 | +0.0000 |
| s22_max_db | typical | -11.1812 | -11.1812 | -11.1812 | +0.0000 | +0.0000 |
| s22_max_db | slow_hot | -10.4011 | -10.4011 | -10.4011 | +0.0000 | +0.0000 |
| s22_max_db | fast_cold | -12.8237 | -12.8237 | -12.8237 | +0.0000 | +0.0000 |
| mu_min | typical | 1.1415 | 1.1415 | 1.1415 | +0.0000 | +0.0000 |
| mu_min | slow_hot | 1.1306 | 1.1306 | 1.1306 | +0.0000 | +0.0000 |
| mu_min | fast_cold | 1.1538 | 1.1538 | 1.1538 | +0.0000 | +0.0000 |
| k_min | typical | 2855.6868 | 2855.6868 | 2828.6209 | +0.0000 | +27.0659 |
| k_min | slow_hot | 3858.1374 | 3858.1374 | 3841.0978 | +0.0000 | +17.0396 |
| k_min | fast_cold | 2103.0383 | 2103.0383 | 2079.6367 | +0.0000 | +23.4015 |
| nf_max_db | typical | 3.0810 | 3.0810 | 3.0810 | +0.0000 | +0.0000 |
| nf_max_db | slow_hot | 4.6487 | 4.6487 | 4.6487 | +0.0000 | +0.0000 |
| nf_max_db | fast_cold | 1.8778 | 1.8778 | 1.8778 | +0.0000 | +0.0000 |
