# Crossings

Each block's shortest bench and the macro bench were run outside CI at the crossings of the
specification's supply and temperature ranges that no corner covers, on the schematic with
estimated wire loads, by `make crossings` (scripts/crossings.py). Values and statuses are
signoff's own, from spec/table.md of each run, and a figure that no row judges is shown as the
run printed it. A run that gave no table or no figures fails as a whole.
A row that the specification states at fewer corners is printed only where the nearest corner
is not one of them, and a missed stretch row gates nothing.

1 row results fail:

- ff, -20 C, 1.98 V, standby, standby_leakage: not measured, ngspice had not finished after 30 minutes (patience = 3 triples every time-out)

| Crossing | Bench | Row or figure | Value | Limit | Status | Command |
|---|---|---|---|---|---|---|
| ss, 85 C, 1.62 V | macro | function_typical | 512 bits | at least 512 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | function | 512 bits | at least 512 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | read_access | 2.3391 ns | at most 4 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | bitline_split | 1604.7 mV | at least 100 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | supply_current | 56.833 uA | at most 80 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | read_access_stretch | 2.3391 ns | at most 3 | met on the schematic (stretch) | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | precharge_lead | 401.19 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | precharge_trail | 1093.6 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | vdd_current | -5.4699e-05 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | vdda_current | -2.1342e-06 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | read_access_cycle | 16 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | bitline_split_max_mv | 1605 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | t_clk_wlen_ns | 0.3563 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | t_wlen_wl_ns | 0.4387 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | t_rwl_lead_ns | 0.0691 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | t_rwl_rbl_ns | 0.6457 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | t_rbl_sae_ns | 0.5582 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | t_sae_q_ns | 0.4093 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | precharge_margin_ps | 401.19 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | energy_array_pj | 0.1727 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | energy_columns_pj | 2.2522 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | energy_replica_pj | 0.6417 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | energy_rowdec_pj | 0.3316 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | energy_logic_pj | 1.2051 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | energy_total_pj | 4.6033 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | standby | standby_leakage | 28.426 nA | at most 400 | printed only, the row holds at ff_hot (signoff: met on the schematic (stretch)) | `signoff sim signoff/ocarina.toml standby --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/standby` |
| ss, 85 C, 1.62 V | standby | cell_leakage_na | 15.455 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/standby` |
| ss, 85 C, 1.62 V | standby | macro_standby_na | 1227 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/standby` |
| ss, 85 C, 1.62 V | replica | rep_first_code0 | 3.3838e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | rep_last_code0 | 3.2777e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | det_last_code0 | 4.8657e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | split_last_code0 | 1.5885 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | t_rep_code0_ps | 327.77 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | t_det_code0_ps | 486.57 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | split_code0_mv | 1588.5 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | t_rep_drift_code0_ps | 10.612 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | rep_first_code4 | 6.2829e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | rep_last_code4 | 5.9939e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | det_last_code4 | 5.9402e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | split_last_code4 | 1.6147 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | t_rep_code4_ps | 599.39 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | t_det_code4_ps | 594.02 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | split_code4_mv | 1614.7 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | t_rep_drift_code4_ps | 28.898 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | rep_first_code7 | 2.3692e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | rep_last_code7 | 2.3337e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | det_last_code7 | 8.7233e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | split_last_code7 | 1.6277 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | t_rep_code7_ps | 2333.7 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | t_det_code7_ps | 872.33 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | split_code7_mv | 1627.7 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | t_rep_drift_code7_ps | 35.516 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | hold | write_hold_sae | 0.14858 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | write_hold_q | 0.060477 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | q_held | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | q_min | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | q_max | 1.6201 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | hold_q_level_mv | 1620 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | sae_peak | 0.00014858 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | rbl_start | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | rbl_min | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | hold_rbl_min_mv | 1620 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | hold_rbl_droop_mv | 0.040321 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | offset | sa_offset_sigma | 8.6255 mV | at most 12 | met on the schematic | `signoff sim signoff/ocarina.toml offset --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --out build/crossings/ss_hot_low/offset` |
| ss, 85 C, 1.62 V | snm | read_snm | 407.19 mV | at least 140 | met on the schematic | `signoff sim signoff/ocarina.toml snm --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/snm` |
| ss, 85 C, 1.62 V | snm | snm_lobe_a_mv | 407.19 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/snm` |
| ss, 85 C, 1.62 V | snm | snm_lobe_b_mv | 407.19 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/snm` |
| ss, 85 C, 1.62 V | write | write_trip | 462.63 mV | at least 300 | met on the schematic | `signoff sim signoff/ocarina.toml write --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/write` |
| ff, 85 C, 1.62 V | macro | function_typical | 512 bits | at least 512 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | function | 512 bits | at least 512 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | read_access | 1.5026 ns | at most 4 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | bitline_split | 1584.1 mV | at least 100 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | supply_current | 61.188 uA | at most 80 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | read_access_stretch | 1.5026 ns | at most 3 | met on the schematic (stretch) | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | precharge_lead | 283.09 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | precharge_trail | 1121.7 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | vdd_current | -5.838e-05 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | vdda_current | -2.8082e-06 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | read_access_cycle | 16 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | bitline_split_max_mv | 1587.1 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | t_clk_wlen_ns | 0.2389 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | t_wlen_wl_ns | 0.3161 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | t_rwl_lead_ns | 0.0551 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | t_rwl_rbl_ns | 0.4086 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | t_rbl_sae_ns | 0.3852 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | t_sae_q_ns | 0.2089 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | precharge_margin_ps | 283.09 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | energy_array_pj | 0.224 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | energy_columns_pj | 2.388 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | energy_replica_pj | 0.6803 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | energy_rowdec_pj | 0.4806 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | energy_logic_pj | 1.1832 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | energy_total_pj | 4.9562 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | standby | standby_leakage | 1606.9 nA | at most 400 | **misses the stretch row**: missed on the schematic (stretch) | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/standby` |
| ff, 85 C, 1.62 V | standby | cell_leakage_na | 706.2 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/standby` |
| ff, 85 C, 1.62 V | standby | macro_standby_na | 3334.3 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/standby` |
| ff, 85 C, 1.62 V | replica | rep_first_code0 | 2.1486e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | rep_last_code0 | 2.0724e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | det_last_code0 | 3.2544e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | split_last_code0 | 1.5788 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | t_rep_code0_ps | 207.24 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | t_det_code0_ps | 325.44 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | split_code0_mv | 1578.8 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | t_rep_drift_code0_ps | 7.6226 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | rep_first_code4 | 3.9896e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | rep_last_code4 | 3.7851e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | det_last_code4 | 3.7682e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | split_last_code4 | 1.5979 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | t_rep_code4_ps | 378.51 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | t_det_code4_ps | 376.82 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | split_code4_mv | 1597.9 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | t_rep_drift_code4_ps | 20.45 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | rep_first_code7 | 1.52e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | rep_last_code7 | 1.4729e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | det_last_code7 | 5.0479e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | split_last_code7 | 1.6332 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | t_rep_code7_ps | 1472.9 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | t_det_code7_ps | 504.79 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | split_code7_mv | 1633.2 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | t_rep_drift_code7_ps | 47.054 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | hold | write_hold_sae | 0.25738 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | write_hold_q | 0.08137 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | q_held | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | q_min | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | q_max | 1.6201 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | hold_q_level_mv | 1620 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | sae_peak | 0.00025738 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | rbl_start | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | rbl_min | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | hold_rbl_min_mv | 1620 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | hold_rbl_droop_mv | 0.02901 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | offset | sa_offset_sigma | 8.6415 mV | at most 12 | met on the schematic | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --out build/crossings/ff_hot_low/offset` |
| ff, 85 C, 1.62 V | snm | read_snm | 365.4 mV | at least 140 | met on the schematic | `signoff sim signoff/ocarina.toml snm --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/snm` |
| ff, 85 C, 1.62 V | snm | snm_lobe_a_mv | 365.4 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/snm` |
| ff, 85 C, 1.62 V | snm | snm_lobe_b_mv | 365.4 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/snm` |
| ff, 85 C, 1.62 V | write | write_trip | 523.65 mV | at least 300 | met on the schematic | `signoff sim signoff/ocarina.toml write --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/write` |
| ff, -20 C, 1.98 V | macro | function_typical | 512 bits | at least 512 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | function | 512 bits | at least 512 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | read_access | 1.0528 ns | at most 4 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | bitline_split | 1931.9 mV | at least 100 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | supply_current | 89.773 uA | at most 80 | printed only, the row holds at tt (signoff: missed on the schematic) | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | read_access_stretch | 1.0528 ns | at most 3 | met on the schematic (stretch) | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | precharge_lead | 182.32 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | precharge_trail | 699.43 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | vdd_current | -8.6536e-05 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | vdda_current | -3.2364e-06 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | read_access_cycle | 16 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | bitline_split_max_mv | 1935.7 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | t_clk_wlen_ns | 0.17 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | t_wlen_wl_ns | 0.2179 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | t_rwl_lead_ns | 0.0392 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | t_rwl_rbl_ns | 0.2503 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | t_rbl_sae_ns | 0.2793 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | t_sae_q_ns | 0.1745 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | precharge_margin_ps | 182.32 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | energy_array_pj | 0.3203 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | energy_columns_pj | 5.4328 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | energy_replica_pj | 0.9371 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | energy_rowdec_pj | 0.4941 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | energy_logic_pj | 1.703 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | energy_total_pj | 8.8873 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | standby | standby_leakage | none | at most 400 | **FAILS**: not measured, ngspice had not finished after 30 minutes (patience = 3 triples every time-out) | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/standby` |
| ff, -20 C, 1.98 V | replica | rep_first_code0 | 1.3557e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | rep_last_code0 | 1.3162e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | det_last_code0 | 2.3925e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | split_last_code0 | 1.9563 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | t_rep_code0_ps | 131.62 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | t_det_code0_ps | 239.25 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | split_code0_mv | 1956.3 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | t_rep_drift_code0_ps | 3.943 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | rep_first_code4 | 2.5127e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | rep_last_code4 | 2.3984e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | det_last_code4 | 2.8236e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | split_last_code4 | 1.9575 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | t_rep_code4_ps | 239.84 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | t_det_code4_ps | 282.36 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | split_code4_mv | 1957.5 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | t_rep_drift_code4_ps | 11.437 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | rep_first_code7 | 9.5416e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | rep_last_code7 | 9.2864e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | det_last_code7 | 4.34e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | split_last_code7 | 1.9927 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | t_rep_code7_ps | 928.64 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | t_det_code7_ps | 434 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | split_code7_mv | 1992.7 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | t_rep_drift_code7_ps | 25.514 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | hold | write_hold_sae | 0.17391 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | write_hold_q | 0.12953 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | q_held | 1.98 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | q_min | 1.9799 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | q_max | 1.9801 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | hold_q_level_mv | 1980 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | sae_peak | 0.00017391 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | rbl_start | 1.98 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | rbl_min | 1.98 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | hold_rbl_min_mv | 1980 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | hold_rbl_droop_mv | 0.035311 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | offset | sa_offset_sigma | 8.5701 mV | at most 12 | met on the schematic | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --out build/crossings/ff_cold_high/offset` |
| ff, -20 C, 1.98 V | snm | read_snm | 447.49 mV | at least 140 | met on the schematic | `signoff sim signoff/ocarina.toml snm --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/snm` |
| ff, -20 C, 1.98 V | snm | snm_lobe_a_mv | 447.49 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/snm` |
| ff, -20 C, 1.98 V | snm | snm_lobe_b_mv | 447.49 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/snm` |
| ff, -20 C, 1.98 V | write | write_trip | 746.64 mV | at least 300 | met on the schematic | `signoff sim signoff/ocarina.toml write --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/write` |
| sf, 85 C, 1.62 V | macro | function_typical | 512 bits | at least 512 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | function | 512 bits | at least 512 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | read_access | 1.8401 ns | at most 4 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | bitline_split | 1598.4 mV | at least 100 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | supply_current | 64.931 uA | at most 80 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | read_access_stretch | 1.8401 ns | at most 3 | met on the schematic (stretch) | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | precharge_lead | 333.51 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | precharge_trail | 1485.1 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | vdd_current | -6.3556e-05 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | vdda_current | -1.3758e-06 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | read_access_cycle | 16 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | bitline_split_max_mv | 1603.9 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | t_clk_wlen_ns | 0.2758 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | t_wlen_wl_ns | 0.3744 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | t_rwl_lead_ns | 0.0605 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | t_rwl_rbl_ns | 0.4056 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | t_rbl_sae_ns | 0.4908 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | t_sae_q_ns | 0.354 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | precharge_margin_ps | 333.51 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | energy_array_pj | 0.1114 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | energy_columns_pj | 3.0683 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | energy_replica_pj | 0.6296 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | energy_rowdec_pj | 0.3271 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | energy_logic_pj | 1.1229 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | energy_total_pj | 5.2593 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | standby | standby_leakage | 36.373 nA | at most 400 | printed only, the row holds at ff_hot (signoff: met on the schematic (stretch)) | `signoff sim signoff/ocarina.toml standby --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/standby` |
| sf, 85 C, 1.62 V | standby | cell_leakage_na | 7.8686 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/standby` |
| sf, 85 C, 1.62 V | standby | macro_standby_na | 110.17 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/standby` |
| sf, 85 C, 1.62 V | replica | rep_first_code0 | 2.2153e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | rep_last_code0 | 2.1432e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | det_last_code0 | 4.078e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | split_last_code0 | 1.6075 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | t_rep_code0_ps | 214.32 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | t_det_code0_ps | 407.8 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | split_code0_mv | 1607.5 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | t_rep_drift_code0_ps | 7.209 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | rep_first_code4 | 4.0861e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | rep_last_code4 | 3.8862e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | det_last_code4 | 5.03e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | split_last_code4 | 1.6123 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | t_rep_code4_ps | 388.62 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | t_det_code4_ps | 503 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | split_code4_mv | 1612.3 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | t_rep_drift_code4_ps | 19.986 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | rep_first_code7 | 1.5475e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | rep_last_code7 | 1.4894e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | det_last_code7 | 8.5211e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | split_last_code7 | 1.6093 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | t_rep_code7_ps | 1489.4 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | t_det_code7_ps | 852.11 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | split_code7_mv | 1609.3 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | t_rep_drift_code7_ps | 58.072 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | hold | write_hold_sae | 0.13311 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | write_hold_q | 0.076922 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | q_held | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | q_min | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | q_max | 1.6201 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | hold_q_level_mv | 1620 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | sae_peak | 0.00013311 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | rbl_start | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | rbl_min | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | hold_rbl_min_mv | 1620 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | hold_rbl_droop_mv | 0.023935 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | offset | sa_offset_sigma | 8.4607 mV | at most 12 | met on the schematic | `signoff sim signoff/ocarina.toml offset --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --out build/crossings/sf_hot/offset` |
| sf, 85 C, 1.62 V | snm | read_snm | 326.45 mV | at least 140 | met on the schematic | `signoff sim signoff/ocarina.toml snm --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/snm` |
| sf, 85 C, 1.62 V | snm | snm_lobe_a_mv | 326.45 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/snm` |
| sf, 85 C, 1.62 V | snm | snm_lobe_b_mv | 326.45 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/snm` |
| sf, 85 C, 1.62 V | write | write_trip | 638.62 mV | at least 300 | met on the schematic | `signoff sim signoff/ocarina.toml write --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/write` |
| fs, -20 C, 1.62 V | macro | function_typical | 512 bits | at least 512 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | function | 512 bits | at least 512 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | read_access | 1.932 ns | at most 4 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | bitline_split | 1617.5 mV | at least 100 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | supply_current | 51.8 uA | at most 80 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | read_access_stretch | 1.932 ns | at most 3 | met on the schematic (stretch) | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | precharge_lead | 334.65 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | precharge_trail | 1269.3 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | vdd_current | -5.0089e-05 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | vdda_current | -1.7115e-06 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | read_access_cycle | 16 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | bitline_split_max_mv | 1628.9 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | t_clk_wlen_ns | 0.2782 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | t_wlen_wl_ns | 0.3605 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | t_rwl_lead_ns | 0.0426 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | t_rwl_rbl_ns | 0.5187 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | t_rbl_sae_ns | 0.5046 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | t_sae_q_ns | 0.3127 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | precharge_margin_ps | 334.65 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | energy_array_pj | 0.1385 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | energy_columns_pj | 2.0438 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | energy_replica_pj | 0.6156 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | energy_rowdec_pj | 0.3169 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | energy_logic_pj | 1.0809 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | energy_total_pj | 4.1957 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | standby | standby_leakage | 7.8133 nA | at most 400 | printed only, the row holds at ff_hot (signoff: met on the schematic (stretch)) | `signoff sim signoff/ocarina.toml standby --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/standby` |
| fs, -20 C, 1.62 V | standby | cell_leakage_na | 4.9811 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/standby` |
| fs, -20 C, 1.62 V | standby | macro_standby_na | 9.6986 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/standby` |
| fs, -20 C, 1.62 V | replica | rep_first_code0 | 2.7774e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | rep_last_code0 | 2.7038e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | det_last_code0 | 4.0365e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | split_last_code0 | 1.6168 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | t_rep_code0_ps | 270.38 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | t_det_code0_ps | 403.65 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | split_code0_mv | 1616.8 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | t_rep_drift_code0_ps | 7.369 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | rep_first_code4 | 5.131e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | rep_last_code4 | 4.924e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | det_last_code4 | 4.9869e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | split_last_code4 | 1.627 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | t_rep_code4_ps | 492.4 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | t_det_code4_ps | 498.69 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | split_code4_mv | 1627 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | t_rep_drift_code4_ps | 20.699 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | rep_first_code7 | 1.9224e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | rep_last_code7 | 1.9025e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | det_last_code7 | 7.4358e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | split_last_code7 | 1.6262 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | t_rep_code7_ps | 1902.5 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | t_det_code7_ps | 743.58 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | split_code7_mv | 1626.2 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | t_rep_drift_code7_ps | 19.924 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | hold | write_hold_sae | 0.13583 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | write_hold_q | 0.082438 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | q_held | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | q_min | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | q_max | 1.6201 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | hold_q_level_mv | 1620 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | sae_peak | 0.00013583 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | rbl_start | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | rbl_min | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | hold_rbl_min_mv | 1620 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | hold_rbl_droop_mv | 0.03094 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | offset | sa_offset_sigma | 8.4197 mV | at most 12 | met on the schematic | `signoff sim signoff/ocarina.toml offset --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --out build/crossings/fs_cold/offset` |
| fs, -20 C, 1.62 V | snm | read_snm | 453.16 mV | at least 140 | met on the schematic | `signoff sim signoff/ocarina.toml snm --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/snm` |
| fs, -20 C, 1.62 V | snm | snm_lobe_a_mv | 453.16 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/snm` |
| fs, -20 C, 1.62 V | snm | snm_lobe_b_mv | 453.16 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/snm` |
| fs, -20 C, 1.62 V | write | write_trip | 392.62 mV | at least 300 | met on the schematic | `signoff sim signoff/ocarina.toml write --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/write` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | all | every figure |  |  | not run: the column is not drawn yet, so there is no extracted wire capacitance to scale |  |
| ss, -20 C, 1.62 V, extracted wire capacitance low | all | every figure |  |  | not run: the column is not drawn yet, so there is no extracted wire capacitance to scale |  |
