| bench | figure | corner | schematic | extracted | difference | within |
|---|---|---|---|---|---|---|
| stage1 | gain_db | tt | 25.44 | 25.19 | -0.250 dB | yes |
| stage1 | gain_db | ss_hot | 25.1 | 24.8 | -0.300 dB | yes |
| stage1 | gain_db | ff_cold | 25.9 | 25.7 | -0.200 dB | yes |
| stage1 | f3db_lo_khz | tt | 50.1 | 50.3 | +0.40 % | yes |
| stage2 | gain_db | tt | 18.2 | 18.05 | -0.150 dB | yes |
| stage2 | gain_db | ss_hot | 18 | 17.8 | -0.200 dB | yes |
| stage2 | gain_db | ff_cold | 18.5 | 18.4 | -0.100 dB | yes |
