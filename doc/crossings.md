# Crossings

Each block's shortest bench and the macro bench were run outside CI at the crossings of the
specification's supply and temperature ranges that no corner covers, and with the column's
extracted wire capacitance at its high and low corners, by `make crossings`
(scripts/crossings.py). The column is simulated from its extraction and the other blocks from
their schematics. Values and statuses are
signoff's own, from spec/table.md of each run, and a figure that no row judges is shown as the
run printed it. A run that gave no table or no figures fails as a whole.
A row that the specification states at fewer corners is printed only where the nearest corner
is not one of them, and a missed stretch row gates nothing.

4 row results fail:

- ff, -20 C, 1.98 V, replica, replica_split_default: missed on the schematic; the row is on the pending list with its reason
- sf, 85 C, 1.62 V, replica, replica_split_default: missed on the schematic; the row is on the pending list with its reason
- ff, 85 C, 1.98 V, extracted wire capacitance high, replica, replica_split_default: missed on the schematic; the row is on the pending list with its reason
- ss, -20 C, 1.62 V, extracted wire capacitance low, replica, replica_split_default: missed on the schematic; the row is on the pending list with its reason

| Crossing | Bench | Row or figure | Value | Limit | Status | Command |
|---|---|---|---|---|---|---|
| ss, 85 C, 1.62 V | macro | function_typical | 512 bits | at least 512 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | function | 512 bits | at least 512 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | read_access | 1.9753 ns | at most 4 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | bitline_split | 483.41 mV | at least 100 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | supply_current | 62.786 uA | at most 80 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | read_access_stretch | 1.9753 ns | at most 3 | met on the schematic (stretch) | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | precharge_lead | 487.75 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | precharge_trail | 1002.2 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | vdd_current | -6.1623e-05 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | vdda_current | -1.163e-06 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | read_access_cycle | 18 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | bitline_split_max_mv | 530.14 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | t_clk_wlen_ns | 0.3561 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | t_wlen_wl_ns | 0.6738 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | t_rwl_lead_ns | 0.2364 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | t_rwl_rbl_ns | 0.1016 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | t_rbl_sae_ns | 0.3753 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | t_sae_q_ns | 0.7048 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | precharge_margin_ps | 487.75 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | energy_array_pj | 0.0941 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | energy_columns_pj | 2.4165 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | energy_replica_pj | 0.8211 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | energy_rowdec_pj | 0.5017 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | energy_logic_pj | 1.252 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | energy_total_pj | 5.0856 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | standby | standby_leakage | 48.299 nA | at most 400 | printed only, the row holds at ff_hot (signoff: met on the schematic (stretch)) | `signoff sim signoff/ocarina.toml standby --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/standby` |
| ss, 85 C, 1.62 V | standby | cell_leakage_na | 15.859 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/standby` |
| ss, 85 C, 1.62 V | standby | macro_vdd_na | 1228.8 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/standby` |
| ss, 85 C, 1.62 V | standby | macro_vdda_na | 15.859 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/standby` |
| ss, 85 C, 1.62 V | standby | macro_standby_na | 1244.6 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/standby` |
| ss, 85 C, 1.62 V | replica | replica_split_step | 10.552 mV | at least 1 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | replica_lead_margin | 110.74 ps | at least 1 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | replica_split_default | 430.97 mV | at least 150, at most 500 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | replica_split_code0 | 335.95 mV | at least 92 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | latch_split_default | 105.77 mV | at least 60 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | trip_c0 | 0.87424 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | sae_c0_r1 | 1.1503e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | sae_c0_r10 | 1.1474e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | sae_c0_r11 | 1.1518e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | lead_c0 | 2.3816e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | rep_c0 | 6.6317e-11 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | det_c0 | 3.489e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | split_c0 | 0.33595 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | latch_c0 | 0.060785 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | dv_det_code0_mv | 745.76 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | t_lead_code0_ps | 238.16 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | t_rep_code0_ps | 66.317 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | t_det_code0_ps | 348.9 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | latch_split_code0_mv | 60.785 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | trip_c1 | 0.87419 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | sae_c1_r1 | 1.1551e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | sae_c1_r10 | 1.1519e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | sae_c1_r11 | 1.1612e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | lead_c1 | 2.4084e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | rep_c1 | 7.0986e-11 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | det_c1 | 3.5145e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | split_c1 | 0.34651 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | latch_c1 | 0.0657 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | dv_det_code1_mv | 745.81 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | t_lead_code1_ps | 240.84 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | t_rep_code1_ps | 70.986 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | t_det_code1_ps | 351.45 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | split_code1_mv | 346.51 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | latch_split_code1_mv | 65.7 and 102 more |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | hold | write_hold_sae | 0.35534 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | write_hold_q | 0.00085104 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | q_held | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | q_min | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | q_max | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | hold_q_level_mv | 1620 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | sae_peak | 0.00035534 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | rbl_start | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | rbl_min | 1.6198 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | hold_rbl_min_mv | 1619.8 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | hold_rbl_droop_mv | 0.20001 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | offset | sa_offset_sigma | 9.4991 mV | at most 12 | met on the schematic | `signoff sim signoff/ocarina.toml offset --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/offset` |
| ss, 85 C, 1.62 V | offset | sa_offset_nominal | 0.046772 mV | at least -2, at most 2 | met on the schematic | `signoff sim signoff/ocarina.toml offset --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/offset` |
| ss, 85 C, 1.62 V | offset | bl_start | 1.6429..1.6437(sigma 0.000198) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/offset` |
| ss, 85 C, 1.62 V | offset | blb_start | 1.6428..1.6436(sigma 0.000205) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/offset` |
| ss, 85 C, 1.62 V | offset | bl_end | 1.5385..1.5534(sigma 0.00397) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/offset` |
| ss, 85 C, 1.62 V | offset | blb_end | 1.5412..1.5568(sigma 0.00404) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/offset` |
| ss, 85 C, 1.62 V | offset | common_drop_mv | 95.723..95.858(sigma 0.0298) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/offset` |
| ss, 85 C, 1.62 V | offset | bl_start | 1.6433 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/offset` |
| ss, 85 C, 1.62 V | offset | blb_start | 1.6433 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/offset` |
| ss, 85 C, 1.62 V | offset | bl_end | 1.5476 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/offset` |
| ss, 85 C, 1.62 V | offset | blb_end | 1.5475 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/offset` |
| ss, 85 C, 1.62 V | offset | common_drop_mv | 95.789 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/offset` |
| ss, 85 C, 1.62 V | snm | read_snm | 407.19 mV | at least 140 | met on the schematic | `signoff sim signoff/ocarina.toml snm --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/snm` |
| ss, 85 C, 1.62 V | snm | snm_lobe_a_mv | 407.19 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/snm` |
| ss, 85 C, 1.62 V | snm | snm_lobe_b_mv | 407.19 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/snm` |
| ss, 85 C, 1.62 V | write | write_trip | 462.63 mV | at least 300 | met on the schematic | `signoff sim signoff/ocarina.toml write --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/write` |
| ff, 85 C, 1.62 V | macro | function_typical | 512 bits | at least 512 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | function | 512 bits | at least 512 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | read_access | 1.344 ns | at most 4 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | bitline_split | 534.75 mV | at least 100 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | supply_current | 72.878 uA | at most 80 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | read_access_stretch | 1.344 ns | at most 3 | met on the schematic (stretch) | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | precharge_lead | 340.39 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | precharge_trail | 1103 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | vdd_current | -7.0746e-05 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | vdda_current | -2.1323e-06 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | read_access_cycle | 62 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | bitline_split_max_mv | 548.6 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | t_clk_wlen_ns | 0.2388 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | t_wlen_wl_ns | 0.4733 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | t_rwl_lead_ns | 0.1437 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | t_rwl_rbl_ns | 0.0648 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | t_rbl_sae_ns | 0.244 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | t_sae_q_ns | 0.4668 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | precharge_margin_ps | 340.39 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | energy_array_pj | 0.1691 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | energy_columns_pj | 2.8231 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | energy_replica_pj | 0.9579 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | energy_rowdec_pj | 0.7027 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | energy_logic_pj | 1.2501 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | energy_total_pj | 5.903 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | standby | standby_leakage | 2832.6 nA | at most 400 | **misses the stretch row**: missed on the schematic (stretch) | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/standby` |
| ff, 85 C, 1.62 V | standby | cell_leakage_na | 727.51 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/standby` |
| ff, 85 C, 1.62 V | standby | macro_vdd_na | 4345.7 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/standby` |
| ff, 85 C, 1.62 V | standby | macro_vdda_na | 727.51 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/standby` |
| ff, 85 C, 1.62 V | standby | macro_standby_na | 5073.2 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/standby` |
| ff, 85 C, 1.62 V | replica | replica_split_step | 9.996 mV | at least 1 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | replica_lead_margin | 78.695 ps | at least 1 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | replica_split_default | 463.99 mV | at least 150, at most 500 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | replica_split_code0 | 366.18 mV | at least 92 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | latch_split_default | 106.57 mV | at least 60 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | trip_c0 | 0.87343 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | sae_c0_r1 | 7.733e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | sae_c0_r10 | 7.7071e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | sae_c0_r11 | 7.7319e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | lead_c0 | 1.4905e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | rep_c0 | 4.0757e-11 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | det_c0 | 2.2774e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | split_c0 | 0.36618 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | latch_c0 | 0.064264 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | dv_det_code0_mv | 746.57 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | t_lead_code0_ps | 149.05 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | t_rep_code0_ps | 40.757 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | t_det_code0_ps | 227.74 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | latch_split_code0_mv | 64.264 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | trip_c1 | 0.87343 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | sae_c1_r1 | 7.7606e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | sae_c1_r10 | 7.7327e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | sae_c1_r11 | 7.791e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | lead_c1 | 1.5109e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | rep_c1 | 4.3883e-11 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | det_c1 | 2.2929e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | split_c1 | 0.37617 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | latch_c1 | 0.068124 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | dv_det_code1_mv | 746.57 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | t_lead_code1_ps | 151.09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | t_rep_code1_ps | 43.883 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | t_det_code1_ps | 229.29 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | split_code1_mv | 376.17 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | latch_split_code1_mv | 68.124 and 102 more |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | hold | write_hold_sae | 0.46653 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | write_hold_q | 0.023301 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | q_held | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | q_min | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | q_max | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | hold_q_level_mv | 1620 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | sae_peak | 0.00046653 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | rbl_start | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | rbl_min | 1.6199 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | hold_rbl_min_mv | 1619.8 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | hold_rbl_droop_mv | 0.14578 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | offset | sa_offset_sigma | 9.5425 mV | at most 12 | met on the schematic | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/offset` |
| ff, 85 C, 1.62 V | offset | sa_offset_nominal | -0.049516 mV | at least -2, at most 2 | met on the schematic | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/offset` |
| ff, 85 C, 1.62 V | offset | bl_start | 1.6465..1.6473(sigma 0.000188) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/offset` |
| ff, 85 C, 1.62 V | offset | blb_start | 1.6464..1.6472(sigma 0.000197) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/offset` |
| ff, 85 C, 1.62 V | offset | bl_end | 1.5367..1.551(sigma 0.00387) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/offset` |
| ff, 85 C, 1.62 V | offset | blb_end | 1.5395..1.5545(sigma 0.00396) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/offset` |
| ff, 85 C, 1.62 V | offset | common_drop_mv | 101.36..101.44(sigma 0.0187) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/offset` |
| ff, 85 C, 1.62 V | offset | bl_start | 1.6469 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/offset` |
| ff, 85 C, 1.62 V | offset | blb_start | 1.6469 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/offset` |
| ff, 85 C, 1.62 V | offset | bl_end | 1.5455 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/offset` |
| ff, 85 C, 1.62 V | offset | blb_end | 1.5455 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/offset` |
| ff, 85 C, 1.62 V | offset | common_drop_mv | 101.41 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/offset` |
| ff, 85 C, 1.62 V | snm | read_snm | 365.4 mV | at least 140 | met on the schematic | `signoff sim signoff/ocarina.toml snm --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/snm` |
| ff, 85 C, 1.62 V | snm | snm_lobe_a_mv | 365.4 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/snm` |
| ff, 85 C, 1.62 V | snm | snm_lobe_b_mv | 365.4 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/snm` |
| ff, 85 C, 1.62 V | write | write_trip | 523.65 mV | at least 300 | met on the schematic | `signoff sim signoff/ocarina.toml write --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/write` |
| ff, -20 C, 1.98 V | macro | function_typical | 512 bits | at least 512 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | function | 512 bits | at least 512 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | read_access | 0.9214 ns | at most 4 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | bitline_split | 812.66 mV | at least 100 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | supply_current | 76.731 uA | at most 80 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | read_access_stretch | 0.9214 ns | at most 3 | met on the schematic (stretch) | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | precharge_lead | 246.15 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | precharge_trail | 608.79 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | vdd_current | -7.549e-05 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | vdda_current | -1.241e-06 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | read_access_cycle | 24 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | bitline_split_max_mv | 834.79 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | t_clk_wlen_ns | 0.1702 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | t_wlen_wl_ns | 0.3269 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | t_rwl_lead_ns | 0.0957 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | t_rwl_rbl_ns | 0.0369 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | t_rbl_sae_ns | 0.1816 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | t_sae_q_ns | 0.3015 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | precharge_margin_ps | 246.15 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | energy_array_pj | 0.123 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | energy_columns_pj | 3.6215 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | energy_replica_pj | 1.3204 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | energy_rowdec_pj | 0.7542 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | energy_logic_pj | 1.7772 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | energy_total_pj | 7.5962 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | standby | standby_leakage | 25.275 nA | at most 400 | met on the schematic (stretch) | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/standby` |
| ff, -20 C, 1.98 V | standby | cell_leakage_na | 3.9489 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/standby` |
| ff, -20 C, 1.98 V | standby | macro_vdd_na | 42.186 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/standby` |
| ff, -20 C, 1.98 V | standby | macro_vdda_na | 3.9489 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/standby` |
| ff, -20 C, 1.98 V | standby | macro_standby_na | 46.134 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/standby` |
| ff, -20 C, 1.98 V | replica | replica_split_step | 9.017 mV | at least 1 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | replica_lead_margin | 58.111 ps | at least 1 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | replica_split_default | 646.15 mV | at least 150, at most 500 | **FAILS**: missed on the schematic | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | replica_split_code0 | 516.84 mV | at least 92 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | latch_split_default | 131.72 mV | at least 60 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | trip_c0 | 0.97698 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | sae_c0_r1 | 5.4327e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | sae_c0_r10 | 5.4178e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | sae_c0_r11 | 5.4304e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | lead_c0 | 1.0896e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | rep_c0 | 2.603e-11 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | det_c0 | 1.6708e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | split_c0 | 0.51684 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | latch_c0 | 0.083279 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | dv_det_code0_mv | 1003 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | t_lead_code0_ps | 108.96 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | t_rep_code0_ps | 26.03 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | t_det_code0_ps | 167.08 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | latch_split_code0_mv | 83.279 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | trip_c1 | 0.97698 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | sae_c1_r1 | 5.448e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | sae_c1_r10 | 5.4321e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | sae_c1_r11 | 5.4704e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | lead_c1 | 1.108e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | rep_c1 | 2.8371e-11 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | det_c1 | 1.6787e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | split_c1 | 0.52585 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | latch_c1 | 0.086408 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | dv_det_code1_mv | 1003 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | t_lead_code1_ps | 110.8 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | t_rep_code1_ps | 28.371 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | t_det_code1_ps | 167.87 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | split_code1_mv | 525.85 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | latch_split_code1_mv | 86.408 and 102 more |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | hold | write_hold_sae | 0.49559 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | write_hold_q | 0.012137 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | q_held | 1.98 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | q_min | 1.98 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | q_max | 1.98 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | hold_q_level_mv | 1980 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | sae_peak | 0.00049559 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | rbl_start | 1.98 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | rbl_min | 1.9798 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | hold_rbl_min_mv | 1979.8 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | hold_rbl_droop_mv | 0.18185 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | offset | sa_offset_sigma | 9.5544 mV | at most 12 | met on the schematic | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/offset` |
| ff, -20 C, 1.98 V | offset | sa_offset_nominal | -0.050444 mV | at least -2, at most 2 | met on the schematic | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/offset` |
| ff, -20 C, 1.98 V | offset | bl_start | 2.0117..2.0126(sigma 0.000213) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/offset` |
| ff, -20 C, 1.98 V | offset | blb_start | 2.0116..2.0125(sigma 0.00022) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/offset` |
| ff, -20 C, 1.98 V | offset | bl_end | 1.9001..1.9144(sigma 0.00385) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/offset` |
| ff, -20 C, 1.98 V | offset | blb_end | 1.9029..1.9179(sigma 0.00394) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/offset` |
| ff, -20 C, 1.98 V | offset | common_drop_mv | 103.27..103.34(sigma 0.0179) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/offset` |
| ff, -20 C, 1.98 V | offset | bl_start | 2.0122 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/offset` |
| ff, -20 C, 1.98 V | offset | blb_start | 2.0121 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/offset` |
| ff, -20 C, 1.98 V | offset | bl_end | 1.9089 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/offset` |
| ff, -20 C, 1.98 V | offset | blb_end | 1.9088 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/offset` |
| ff, -20 C, 1.98 V | offset | common_drop_mv | 103.31 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/offset` |
| ff, -20 C, 1.98 V | snm | read_snm | 447.49 mV | at least 140 | met on the schematic | `signoff sim signoff/ocarina.toml snm --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/snm` |
| ff, -20 C, 1.98 V | snm | snm_lobe_a_mv | 447.49 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/snm` |
| ff, -20 C, 1.98 V | snm | snm_lobe_b_mv | 447.49 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/snm` |
| ff, -20 C, 1.98 V | write | write_trip | 746.64 mV | at least 300 | met on the schematic | `signoff sim signoff/ocarina.toml write --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/write` |
| sf, 85 C, 1.62 V | macro | function_typical | 512 bits | at least 512 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | function | 512 bits | at least 512 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | read_access | 1.5951 ns | at most 4 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | bitline_split | 646.21 mV | at least 100 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | supply_current | 60.422 uA | at most 80 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | read_access_stretch | 1.5951 ns | at most 3 | met on the schematic (stretch) | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | precharge_lead | 414.08 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | precharge_trail | 1409.4 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | vdd_current | -5.921e-05 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | vdda_current | -1.2122e-06 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | read_access_cycle | 40 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | bitline_split_max_mv | 664.22 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | t_clk_wlen_ns | 0.2761 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | t_wlen_wl_ns | 0.5503 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | t_rwl_lead_ns | 0.1553 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | t_rwl_rbl_ns | 0.0652 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | t_rbl_sae_ns | 0.2848 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | t_sae_q_ns | 0.5741 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | precharge_margin_ps | 414.08 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | energy_array_pj | 0.0982 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | energy_columns_pj | 2.2716 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | energy_replica_pj | 0.8398 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | energy_rowdec_pj | 0.4994 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | energy_logic_pj | 1.1851 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | energy_total_pj | 4.8941 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | standby | standby_leakage | 78.735 nA | at most 400 | printed only, the row holds at ff_hot (signoff: met on the schematic (stretch)) | `signoff sim signoff/ocarina.toml standby --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/standby` |
| sf, 85 C, 1.62 V | standby | cell_leakage_na | 7.9891 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/standby` |
| sf, 85 C, 1.62 V | standby | macro_vdd_na | 145.25 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/standby` |
| sf, 85 C, 1.62 V | standby | macro_vdda_na | 7.9891 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/standby` |
| sf, 85 C, 1.62 V | standby | macro_standby_na | 153.24 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/standby` |
| sf, 85 C, 1.62 V | replica | replica_split_step | 11.187 mV | at least 1 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | replica_lead_margin | 91.417 ps | at least 1 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | replica_split_default | 534.34 mV | at least 150, at most 500 | **FAILS**: missed on the schematic | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | replica_split_code0 | 418.76 mV | at least 92 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | latch_split_default | 109.08 mV | at least 60 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | trip_c0 | 0.76978 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | sae_c0_r1 | 8.9301e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | sae_c0_r10 | 8.9055e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | sae_c0_r11 | 8.9321e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | lead_c0 | 1.6721e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | rep_c0 | 4.5327e-11 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | det_c0 | 2.5863e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | split_c0 | 0.41876 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | latch_c0 | 0.066281 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | dv_det_code0_mv | 850.22 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | t_lead_code0_ps | 167.21 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | t_rep_code0_ps | 45.327 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | t_det_code0_ps | 258.63 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | latch_split_code0_mv | 66.281 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | trip_c1 | 0.76978 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | sae_c1_r1 | 8.958e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | sae_c1_r10 | 8.9341e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | sae_c1_r11 | 8.9997e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | lead_c1 | 1.698e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | rep_c1 | 4.9106e-11 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | det_c1 | 2.6035e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | split_c1 | 0.42995 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | latch_c1 | 0.069856 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | dv_det_code1_mv | 850.22 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | t_lead_code1_ps | 169.8 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | t_rep_code1_ps | 49.106 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | t_det_code1_ps | 260.35 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | split_code1_mv | 429.95 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | latch_split_code1_mv | 69.856 and 102 more |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | hold | write_hold_sae | 0.4196 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | write_hold_q | 0.00068295 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | q_held | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | q_min | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | q_max | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | hold_q_level_mv | 1620 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | sae_peak | 0.0004196 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | rbl_start | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | rbl_min | 1.6199 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | hold_rbl_min_mv | 1619.9 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | hold_rbl_droop_mv | 0.13674 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | offset | sa_offset_sigma | 9.4819 mV | at most 12 | met on the schematic | `signoff sim signoff/ocarina.toml offset --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/offset` |
| sf, 85 C, 1.62 V | offset | sa_offset_nominal | 0.049901 mV | at least -2, at most 2 | met on the schematic | `signoff sim signoff/ocarina.toml offset --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/offset` |
| sf, 85 C, 1.62 V | offset | bl_start | 1.6433..1.6442(sigma 0.00021) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/offset` |
| sf, 85 C, 1.62 V | offset | blb_start | 1.6432..1.644(sigma 0.000217) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/offset` |
| sf, 85 C, 1.62 V | offset | bl_end | 1.5327..1.5473(sigma 0.00389) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/offset` |
| sf, 85 C, 1.62 V | offset | blb_end | 1.5354..1.5507(sigma 0.00397) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/offset` |
| sf, 85 C, 1.62 V | offset | common_drop_mv | 102.13..102.26(sigma 0.0308) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/offset` |
| sf, 85 C, 1.62 V | offset | bl_start | 1.6438 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/offset` |
| sf, 85 C, 1.62 V | offset | blb_start | 1.6437 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/offset` |
| sf, 85 C, 1.62 V | offset | bl_end | 1.5416 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/offset` |
| sf, 85 C, 1.62 V | offset | blb_end | 1.5415 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/offset` |
| sf, 85 C, 1.62 V | offset | common_drop_mv | 102.2 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/offset` |
| sf, 85 C, 1.62 V | snm | read_snm | 326.45 mV | at least 140 | met on the schematic | `signoff sim signoff/ocarina.toml snm --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/snm` |
| sf, 85 C, 1.62 V | snm | snm_lobe_a_mv | 326.45 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/snm` |
| sf, 85 C, 1.62 V | snm | snm_lobe_b_mv | 326.45 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/snm` |
| sf, 85 C, 1.62 V | write | write_trip | 638.62 mV | at least 300 | met on the schematic | `signoff sim signoff/ocarina.toml write --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/write` |
| fs, -20 C, 1.62 V | macro | function_typical | 512 bits | at least 512 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | function | 512 bits | at least 512 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | read_access | 1.594 ns | at most 4 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | bitline_split | 469.11 mV | at least 100 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | supply_current | 60.63 uA | at most 80 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | read_access_stretch | 1.594 ns | at most 3 | met on the schematic (stretch) | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | precharge_lead | 399.56 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | precharge_trail | 1153.9 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | vdd_current | -5.935e-05 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | vdda_current | -1.2801e-06 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | read_access_cycle | 18 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | bitline_split_max_mv | 488.53 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | t_clk_wlen_ns | 0.2783 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | t_wlen_wl_ns | 0.5986 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | t_rwl_lead_ns | 0.2275 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | t_rwl_rbl_ns | 0.097 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | t_rbl_sae_ns | 0.3207 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | t_sae_q_ns | 0.5268 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | precharge_margin_ps | 399.56 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | energy_array_pj | 0.1038 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | energy_columns_pj | 2.4025 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | energy_replica_pj | 0.7957 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | energy_rowdec_pj | 0.4817 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | energy_logic_pj | 1.1272 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | energy_total_pj | 4.9109 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | standby | standby_leakage | 9.0845 nA | at most 400 | printed only, the row holds at ff_hot (signoff: met on the schematic (stretch)) | `signoff sim signoff/ocarina.toml standby --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/standby` |
| fs, -20 C, 1.62 V | standby | cell_leakage_na | 5.0943 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/standby` |
| fs, -20 C, 1.62 V | standby | macro_vdd_na | 6.3686 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/standby` |
| fs, -20 C, 1.62 V | standby | macro_vdda_na | 5.0943 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/standby` |
| fs, -20 C, 1.62 V | standby | macro_standby_na | 11.463 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/standby` |
| fs, -20 C, 1.62 V | replica | replica_split_step | 10.194 mV | at least 1 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | replica_lead_margin | 91.322 ps | at least 1 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | replica_split_default | 443.4 mV | at least 150, at most 500 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | replica_split_code0 | 346.4 mV | at least 92 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | latch_split_default | 111.86 mV | at least 60 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | trip_c0 | 0.89318 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | sae_c0_r1 | 9.4673e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | sae_c0_r10 | 9.4515e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | sae_c0_r11 | 9.4862e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | lead_c0 | 2.0308e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | rep_c0 | 5.933e-11 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | det_c0 | 2.944e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | split_c0 | 0.3464 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | latch_c0 | 0.065615 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | dv_det_code0_mv | 726.82 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | t_lead_code0_ps | 203.08 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | t_rep_code0_ps | 59.33 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | t_det_code0_ps | 294.4 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | latch_split_code0_mv | 65.615 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | trip_c1 | 0.89318 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | sae_c1_r1 | 9.5034e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | sae_c1_r10 | 9.4878e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | sae_c1_r11 | 9.5655e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | lead_c1 | 2.0534e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | rep_c1 | 6.3133e-11 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | det_c1 | 2.9653e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | split_c1 | 0.35659 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | latch_c1 | 0.070466 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | dv_det_code1_mv | 726.82 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | t_lead_code1_ps | 205.34 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | t_rep_code1_ps | 63.133 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | t_det_code1_ps | 296.53 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | split_code1_mv | 356.59 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | latch_split_code1_mv | 70.466 and 102 more |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | hold | write_hold_sae | 0.31421 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | write_hold_q | 0.0068062 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | q_held | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | q_min | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | q_max | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | hold_q_level_mv | 1620 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | sae_peak | 0.00031421 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | rbl_start | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | rbl_min | 1.6198 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | hold_rbl_min_mv | 1619.8 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | hold_rbl_droop_mv | 0.16542 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | offset | sa_offset_sigma | 9.4416 mV | at most 12 | met on the schematic | `signoff sim signoff/ocarina.toml offset --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/offset` |
| fs, -20 C, 1.62 V | offset | sa_offset_nominal | 0.14017 mV | at least -2, at most 2 | met on the schematic | `signoff sim signoff/ocarina.toml offset --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/offset` |
| fs, -20 C, 1.62 V | offset | bl_start | 1.6437..1.6446(sigma 0.000211) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/offset` |
| fs, -20 C, 1.62 V | offset | blb_start | 1.6436..1.6444(sigma 0.000222) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/offset` |
| fs, -20 C, 1.62 V | offset | bl_end | 1.5396..1.5543(sigma 0.00391) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/offset` |
| fs, -20 C, 1.62 V | offset | blb_end | 1.5422..1.5575(sigma 0.00399) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/offset` |
| fs, -20 C, 1.62 V | offset | common_drop_mv | 95.642..95.721(sigma 0.0206) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/offset` |
| fs, -20 C, 1.62 V | offset | bl_start | 1.6442 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/offset` |
| fs, -20 C, 1.62 V | offset | blb_start | 1.6441 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/offset` |
| fs, -20 C, 1.62 V | offset | bl_end | 1.5485 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/offset` |
| fs, -20 C, 1.62 V | offset | blb_end | 1.5484 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/offset` |
| fs, -20 C, 1.62 V | offset | common_drop_mv | 95.688 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/offset` |
| fs, -20 C, 1.62 V | snm | read_snm | 453.16 mV | at least 140 | met on the schematic | `signoff sim signoff/ocarina.toml snm --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/snm` |
| fs, -20 C, 1.62 V | snm | snm_lobe_a_mv | 453.16 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/snm` |
| fs, -20 C, 1.62 V | snm | snm_lobe_b_mv | 453.16 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/snm` |
| fs, -20 C, 1.62 V | write | write_trip | 392.62 mV | at least 300 | met on the schematic | `signoff sim signoff/ocarina.toml write --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/write` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | function_typical | 512 bits | at least 512 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | function | 512 bits | at least 512 | met on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | read_access | 1.0078 ns | at most 4 | met on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | bitline_split | 625.08 mV | at least 100 | met on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | supply_current | 112.93 uA | at most 80 | printed only, the row holds at tt (signoff: missed on the schematic) | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | read_access_stretch | 1.0078 ns | at most 3 | met on the schematic (stretch) | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | precharge_lead | 262.92 ps | at least 50 | met on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | precharge_trail | 693.1 ps | at least 50 | met on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | vdd_current | -0.00010949 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | vdda_current | -3.4434e-06 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | read_access_cycle | 62 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | bitline_split_max_mv | 638.53 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | t_clk_wlen_ns | 0.1823 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | t_wlen_wl_ns | 0.3515 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | t_rwl_lead_ns | 0.1061 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | t_rwl_rbl_ns | 0.0439 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | t_rbl_sae_ns | 0.1952 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | t_sae_q_ns | 0.3409 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | precharge_margin_ps | 262.92 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | energy_array_pj | 0.3352 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | energy_columns_pj | 5.8083 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | energy_replica_pj | 1.7343 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | energy_rowdec_pj | 1.3124 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | energy_logic_pj | 1.9901 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | energy_total_pj | 11.18 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | replica_split_step | 9.911 mV | at least 1 | met on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | replica_lead_margin | 62.225 ps | at least 1 | met on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | replica_split_default | 508.88 mV | at least 150, at most 500 | **FAILS**: missed on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | replica_split_code0 | 406.6 mV | at least 92 | met on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | latch_split_default | 112.85 mV | at least 60 | met on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | trip_c0 | 1.0559 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | sae_c0_r1 | 5.8397e-10 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | sae_c0_r10 | 5.8282e-10 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | sae_c0_r11 | 5.8471e-10 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | lead_c0 | 1.1854e-10 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | rep_c0 | 2.7306e-11 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | det_c0 | 1.8076e-10 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | split_c0 | 0.4066 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | latch_c0 | 0.069157 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | dv_det_code0_mv | 924.1 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | t_lead_code0_ps | 118.54 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | t_rep_code0_ps | 27.306 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | t_det_code0_ps | 180.76 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | latch_split_code0_mv | 69.157 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | trip_c1 | 1.0559 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | sae_c1_r1 | 5.8593e-10 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | sae_c1_r10 | 5.8484e-10 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | sae_c1_r11 | 5.8927e-10 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | lead_c1 | 1.2028e-10 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | rep_c1 | 2.9945e-11 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | det_c1 | 1.818e-10 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | split_c1 | 0.41651 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | latch_c1 | 0.072692 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | dv_det_code1_mv | 924.08 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | t_lead_code1_ps | 120.28 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | t_rep_code1_ps | 29.945 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | t_det_code1_ps | 181.8 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | split_code1_mv | 416.51 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | latch_split_code1_mv | 72.692 and 102 more |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | offset | sa_offset_sigma | 9.7197 mV | at most 12 | met on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/offset` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | offset | sa_offset_nominal | -0.046163 mV | at least -2, at most 2 | met on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/offset` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | offset | bl_start | 2.013..2.0138(sigma 0.000173) |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/offset` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | offset | blb_start | 2.0129..2.0136(sigma 0.000174) |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/offset` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | offset | bl_end | 1.9099..1.9244(sigma 0.0039) |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/offset` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | offset | blb_end | 1.913..1.9279(sigma 0.00398) |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/offset` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | offset | common_drop_mv | 94.51..94.567(sigma 0.0147) |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/offset` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | offset | bl_start | 2.0134 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/offset` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | offset | blb_start | 2.0133 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/offset` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | offset | bl_end | 1.9188 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/offset` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | offset | blb_end | 1.9188 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/offset` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | offset | common_drop_mv | 94.541 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/offset` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | function_typical | 512 bits | at least 512 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | function | 512 bits | at least 512 | met on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | read_access | 1.9921 ns | at most 4 | met on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | bitline_split | 617.6 mV | at least 100 | met on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | supply_current | 56.308 uA | at most 80 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | read_access_stretch | 1.9921 ns | at most 3 | met on the schematic (stretch) | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | precharge_lead | 504.01 ps | at least 50 | met on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | precharge_trail | 836.53 ps | at least 50 | met on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | vdd_current | -5.5253e-05 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | vdda_current | -1.0551e-06 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | read_access_cycle | 59 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | bitline_split_max_mv | 740.63 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | t_clk_wlen_ns | 0.3726 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | t_wlen_wl_ns | 0.677 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | t_rwl_lead_ns | 0.23 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | t_rwl_rbl_ns | 0.095 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | t_rbl_sae_ns | 0.3813 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | t_sae_q_ns | 0.6963 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | precharge_margin_ps | 504.01 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | energy_array_pj | 0.0855 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | energy_columns_pj | 2.1539 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | energy_replica_pj | 0.7584 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | energy_rowdec_pj | 0.4658 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | energy_logic_pj | 1.0973 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | energy_total_pj | 4.5608 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | replica_split_step | 13.611 mV | at least 1 | met on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | replica_lead_margin | 109.61 ps | at least 1 | met on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | replica_split_default | 592.99 mV | at least 150, at most 500 | **FAILS**: missed on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | replica_split_code0 | 468.49 mV | at least 92 | met on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | latch_split_default | 124.96 mV | at least 60 | met on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | trip_c0 | 0.78308 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | sae_c0_r1 | 1.1545e-09 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | sae_c0_r10 | 1.1505e-09 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | sae_c0_r11 | 1.1541e-09 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | lead_c0 | 2.3028e-10 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | rep_c0 | 6.8597e-11 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | det_c0 | 3.3989e-10 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | split_c0 | 0.46849 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | latch_c0 | 0.078045 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | dv_det_code0_mv | 836.92 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | t_lead_code0_ps | 230.28 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | t_rep_code0_ps | 68.597 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | t_det_code0_ps | 339.89 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | latch_split_code0_mv | 78.045 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | trip_c1 | 0.78317 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | sae_c1_r1 | 1.1584e-09 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | sae_c1_r10 | 1.1543e-09 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | sae_c1_r11 | 1.1623e-09 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | lead_c1 | 2.3345e-10 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | rep_c1 | 7.2968e-11 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | det_c1 | 3.4251e-10 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | split_c1 | 0.4821 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | latch_c1 | 0.082824 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | dv_det_code1_mv | 836.83 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | t_lead_code1_ps | 233.45 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | t_rep_code1_ps | 72.968 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | t_det_code1_ps | 342.51 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | split_code1_mv | 482.1 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | latch_split_code1_mv | 82.824 and 102 more |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | offset | sa_offset_sigma | 9.2771 mV | at most 12 | met on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml offset --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/offset` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | offset | sa_offset_nominal | 0.15333 mV | at least -2, at most 2 | met on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml offset --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/offset` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | offset | bl_start | 1.6409..1.6418(sigma 0.000228) |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml offset --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/offset` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | offset | blb_start | 1.6408..1.6417(sigma 0.000234) |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml offset --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/offset` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | offset | bl_end | 1.5278..1.5426(sigma 0.0039) |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml offset --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/offset` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | offset | blb_end | 1.5303..1.5458(sigma 0.00398) |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml offset --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/offset` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | offset | common_drop_mv | 104.57..104.78(sigma 0.0481) |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml offset --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/offset` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | offset | bl_start | 1.6414 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml offset --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/offset` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | offset | blb_start | 1.6413 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml offset --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/offset` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | offset | bl_end | 1.5368 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml offset --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/offset` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | offset | blb_end | 1.5366 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml offset --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/offset` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | offset | common_drop_mv | 104.67 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml offset --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/offset` |
