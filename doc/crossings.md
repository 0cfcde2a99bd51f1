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

Every row is met at every crossing.

Stretch rows missed, which gate nothing:

- ff, 85 C, 1.62 V, standby, standby_leakage: 2832.6 nA against at most 400

| Crossing | Bench | Row or figure | Value | Limit | Status | Command |
|---|---|---|---|---|---|---|
| ss, 85 C, 1.62 V | macro | function_typical | 512 bits | at least 512 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | function | 512 bits | at least 512 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | read_access | 2.0249 ns | at most 4 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | bitline_split | 357.97 mV | at least 100 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | supply_current | 67.382 uA | at most 80 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | read_access_stretch | 2.0249 ns | at most 3 | met on the schematic (stretch) | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | precharge_lead | 470.48 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | precharge_trail | 1013.3 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | vdd_current | -6.6019e-05 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | vdda_current | -1.3631e-06 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | read_access_cycle | 49 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | bitline_split_max_mv | 367.42 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | t_clk_wlen_ns | 0.3807 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | t_wlen_wl_ns | 0.7193 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | t_rwl_lead_ns | 0.2554 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | t_rwl_rbl_ns | 0.105 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | t_rbl_sae_ns | 0.3738 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | t_sae_q_ns | 0.7015 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | precharge_margin_ps | 470.48 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | energy_array_pj | 0.1104 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | energy_columns_pj | 2.6008 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | energy_replica_pj | 0.9019 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | energy_rowdec_pj | 0.5351 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | energy_logic_pj | 1.3096 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | energy_total_pj | 5.4578 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | standby | standby_leakage | 48.34 nA | at most 400 | printed only, the row holds at ff_hot (signoff: met on the schematic (stretch)) | `signoff sim signoff/ocarina.toml standby --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/standby` |
| ss, 85 C, 1.62 V | standby | cell_leakage_na | 15.859 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/standby` |
| ss, 85 C, 1.62 V | standby | macro_vdd_na | 1229 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/standby` |
| ss, 85 C, 1.62 V | standby | macro_vdda_na | 15.859 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/standby` |
| ss, 85 C, 1.62 V | standby | macro_standby_na | 1244.9 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/standby` |
| ss, 85 C, 1.62 V | replica | replica_split_step | 7.56 mV | at least 1 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | replica_lead_margin | 79.612 ps | at least 1 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | replica_split_default | 283.94 mV | at least 150, at most 500 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | replica_split_code0 | 207.19 mV | at least 92 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | latch_split_default | 101.04 mV | at least 60 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | trip_c0 | 0.87422 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | sae_c0_r1 | 1.1499e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | sae_c0_r10 | 1.1471e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | sae_c0_r11 | 1.1515e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | lead_c0 | 2.6902e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | rep_c0 | 6.6315e-11 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | det_c0 | 3.4863e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | split_c0 | 0.20719 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | latch_c0 | 0.051874 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | dv_det_code0_mv | 745.78 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | t_lead_code0_ps | 269.02 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | t_rep_code0_ps | 66.315 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | t_det_code0_ps | 348.63 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | latch_split_code0_mv | 51.874 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | trip_c1 | 0.87426 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | sae_c1_r1 | 1.1546e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | sae_c1_r10 | 1.1516e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | sae_c1_r11 | 1.1607e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | lead_c1 | 2.7176e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | rep_c1 | 7.1016e-11 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | det_c1 | 3.5105e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | split_c1 | 0.21475 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | latch_c1 | 0.056289 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | dv_det_code1_mv | 745.74 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | t_lead_code1_ps | 271.76 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | t_rep_code1_ps | 71.016 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | t_det_code1_ps | 351.05 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | split_code1_mv | 214.75 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | latch_split_code1_mv | 56.289 and 102 more |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | hold | write_hold_sae | 0.26586 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | write_hold_q | 0.0039727 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | q_held | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | q_min | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | q_max | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | hold_q_level_mv | 1620 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | sae_peak | 0.00026586 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | rbl_start | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | rbl_min | 1.6198 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | hold_rbl_min_mv | 1619.8 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | hold_rbl_droop_mv | 0.19991 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | offset | sa_offset_sigma | 8.8937 mV | at most 12 | met on the schematic | `signoff sim signoff/ocarina.toml offset --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/offset` |
| ss, 85 C, 1.62 V | offset | sa_offset_nominal | 0.13067 mV | at least -2, at most 2 | met on the schematic | `signoff sim signoff/ocarina.toml offset --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/offset` |
| ss, 85 C, 1.62 V | offset | bl_start | 1.6416..1.6426(sigma 0.000242) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/offset` |
| ss, 85 C, 1.62 V | offset | blb_start | 1.6417..1.6426(sigma 0.000228) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/offset` |
| ss, 85 C, 1.62 V | offset | bl_end | 1.5434..1.5595(sigma 0.00375) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/offset` |
| ss, 85 C, 1.62 V | offset | blb_end | 1.5456..1.5616(sigma 0.00376) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/offset` |
| ss, 85 C, 1.62 V | offset | common_drop_mv | 89.132..89.247(sigma 0.0289) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/offset` |
| ss, 85 C, 1.62 V | offset | bl_start | 1.6419 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/offset` |
| ss, 85 C, 1.62 V | offset | blb_start | 1.6419 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/offset` |
| ss, 85 C, 1.62 V | offset | bl_end | 1.5528 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/offset` |
| ss, 85 C, 1.62 V | offset | blb_end | 1.5526 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/offset` |
| ss, 85 C, 1.62 V | offset | common_drop_mv | 89.203 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/offset` |
| ss, 85 C, 1.62 V | snm | read_snm | 407.19 mV | at least 140 | met on the schematic | `signoff sim signoff/ocarina.toml snm --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/snm` |
| ss, 85 C, 1.62 V | snm | snm_lobe_a_mv | 407.19 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/snm` |
| ss, 85 C, 1.62 V | snm | snm_lobe_b_mv | 407.19 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/snm` |
| ss, 85 C, 1.62 V | write | write_trip | 462.63 mV | at least 300 | met on the schematic | `signoff sim signoff/ocarina.toml write --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/write` |
| ff, 85 C, 1.62 V | macro | function_typical | 512 bits | at least 512 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | function | 512 bits | at least 512 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | read_access | 1.3239 ns | at most 4 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | bitline_split | 293.47 mV | at least 100 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | supply_current | 86.832 uA | at most 80 | printed only, the row holds at tt (signoff: missed on the schematic) | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | read_access_stretch | 1.3239 ns | at most 3 | met on the schematic (stretch) | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | precharge_lead | 336.77 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | precharge_trail | 1157.2 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | vdd_current | -8.4643e-05 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | vdda_current | -2.1889e-06 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | read_access_cycle | 62 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | bitline_split_max_mv | 303.23 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | t_clk_wlen_ns | 0.245 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | t_wlen_wl_ns | 0.5055 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | t_rwl_lead_ns | 0.1924 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | t_rwl_rbl_ns | 0.0668 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | t_rbl_sae_ns | 0.2414 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | t_sae_q_ns | 0.4576 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | precharge_margin_ps | 336.77 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | energy_array_pj | 0.1738 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | energy_columns_pj | 3.7717 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | energy_replica_pj | 1.0266 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | energy_rowdec_pj | 0.7423 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | energy_logic_pj | 1.3189 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | energy_total_pj | 7.0333 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | standby | standby_leakage | 2832.6 nA | at most 400 | **misses the stretch row**: missed on the schematic (stretch) | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/standby` |
| ff, 85 C, 1.62 V | standby | cell_leakage_na | 727.51 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/standby` |
| ff, 85 C, 1.62 V | standby | macro_vdd_na | 4345.7 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/standby` |
| ff, 85 C, 1.62 V | standby | macro_vdda_na | 727.51 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/standby` |
| ff, 85 C, 1.62 V | standby | macro_standby_na | 5073.2 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/standby` |
| ff, 85 C, 1.62 V | replica | replica_split_step | 7.095 mV | at least 1 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | replica_lead_margin | 55.995 ps | at least 1 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | replica_split_default | 297.6 mV | at least 150, at most 500 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | replica_split_code0 | 222.43 mV | at least 92 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | latch_split_default | 96.431 mV | at least 60 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | trip_c0 | 0.87337 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | sae_c0_r1 | 7.7294e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | sae_c0_r10 | 7.7048e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | sae_c0_r11 | 7.7277e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | lead_c0 | 1.7145e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | rep_c0 | 4.0819e-11 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | det_c0 | 2.2744e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | split_c0 | 0.22243 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | latch_c0 | 0.052396 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | dv_det_code0_mv | 746.63 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | t_lead_code0_ps | 171.45 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | t_rep_code0_ps | 40.819 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | t_det_code0_ps | 227.44 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | latch_split_code0_mv | 52.396 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | trip_c1 | 0.87337 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | sae_c1_r1 | 7.7559e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | sae_c1_r10 | 7.7298e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | sae_c1_r11 | 7.7874e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | lead_c1 | 1.7355e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | rep_c1 | 4.4115e-11 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | det_c1 | 2.2876e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | split_c1 | 0.22952 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | latch_c1 | 0.056122 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | dv_det_code1_mv | 746.63 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | t_lead_code1_ps | 173.55 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | t_rep_code1_ps | 44.115 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | t_det_code1_ps | 228.76 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | split_code1_mv | 229.52 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | latch_split_code1_mv | 56.122 and 102 more |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | hold | write_hold_sae | 0.34889 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | write_hold_q | 0.035854 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | q_held | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | q_min | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | q_max | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | hold_q_level_mv | 1620 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | sae_peak | 0.00034889 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | rbl_start | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | rbl_min | 1.6199 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | hold_rbl_min_mv | 1619.8 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | hold_rbl_droop_mv | 0.14562 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | offset | sa_offset_sigma | 8.9507 mV | at most 12 | met on the schematic | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/offset` |
| ff, 85 C, 1.62 V | offset | sa_offset_nominal | 0.13887 mV | at least -2, at most 2 | met on the schematic | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/offset` |
| ff, 85 C, 1.62 V | offset | bl_start | 1.6447..1.6454(sigma 0.000163) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/offset` |
| ff, 85 C, 1.62 V | offset | blb_start | 1.6447..1.6453(sigma 0.000169) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/offset` |
| ff, 85 C, 1.62 V | offset | bl_end | 1.541..1.557(sigma 0.00371) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/offset` |
| ff, 85 C, 1.62 V | offset | blb_end | 1.5433..1.5589(sigma 0.00369) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/offset` |
| ff, 85 C, 1.62 V | offset | common_drop_mv | 94.754..94.881(sigma 0.0288) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/offset` |
| ff, 85 C, 1.62 V | offset | bl_start | 1.645 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/offset` |
| ff, 85 C, 1.62 V | offset | blb_start | 1.6449 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/offset` |
| ff, 85 C, 1.62 V | offset | bl_end | 1.5502 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/offset` |
| ff, 85 C, 1.62 V | offset | blb_end | 1.5501 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/offset` |
| ff, 85 C, 1.62 V | offset | common_drop_mv | 94.805 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/offset` |
| ff, 85 C, 1.62 V | snm | read_snm | 365.4 mV | at least 140 | met on the schematic | `signoff sim signoff/ocarina.toml snm --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/snm` |
| ff, 85 C, 1.62 V | snm | snm_lobe_a_mv | 365.4 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/snm` |
| ff, 85 C, 1.62 V | snm | snm_lobe_b_mv | 365.4 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/snm` |
| ff, 85 C, 1.62 V | write | write_trip | 523.65 mV | at least 300 | met on the schematic | `signoff sim signoff/ocarina.toml write --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/write` |
| ff, -20 C, 1.98 V | macro | function_typical | 512 bits | at least 512 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | function | 512 bits | at least 512 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | read_access | 0.9164 ns | at most 4 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | bitline_split | 446.7 mV | at least 100 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | supply_current | 94.909 uA | at most 80 | printed only, the row holds at tt (signoff: missed on the schematic) | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | read_access_stretch | 0.9164 ns | at most 3 | met on the schematic (stretch) | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | precharge_lead | 239.89 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | precharge_trail | 615.93 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | vdd_current | -9.3353e-05 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | vdda_current | -1.5554e-06 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | read_access_cycle | 16 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | bitline_split_max_mv | 487.81 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | t_clk_wlen_ns | 0.1834 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | t_wlen_wl_ns | 0.3343 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | t_rwl_lead_ns | 0.1274 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | t_rwl_rbl_ns | 0.0402 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | t_rbl_sae_ns | 0.1802 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | t_sae_q_ns | 0.3057 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | precharge_margin_ps | 239.89 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | energy_array_pj | 0.1539 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | energy_columns_pj | 5.0719 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | energy_replica_pj | 1.3836 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | energy_rowdec_pj | 0.825 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | energy_logic_pj | 1.9613 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | energy_total_pj | 9.3958 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | standby | standby_leakage | 25.274 nA | at most 400 | met on the schematic (stretch) | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/standby` |
| ff, -20 C, 1.98 V | standby | cell_leakage_na | 3.9489 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/standby` |
| ff, -20 C, 1.98 V | standby | macro_vdd_na | 42.186 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/standby` |
| ff, -20 C, 1.98 V | standby | macro_vdda_na | 3.9489 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/standby` |
| ff, -20 C, 1.98 V | standby | macro_standby_na | 46.135 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/standby` |
| ff, -20 C, 1.98 V | replica | replica_split_step | 7.695 mV | at least 1 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | replica_lead_margin | 41.971 ps | at least 1 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | replica_split_default | 411.4 mV | at least 150, at most 500 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | replica_split_code0 | 313.13 mV | at least 92 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | latch_split_default | 122.52 mV | at least 60 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | trip_c0 | 0.97696 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | sae_c0_r1 | 5.4333e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | sae_c0_r10 | 5.4175e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | sae_c0_r11 | 5.4297e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | lead_c0 | 1.251e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | rep_c0 | 2.6011e-11 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | det_c0 | 1.6707e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | split_c0 | 0.31313 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | latch_c0 | 0.069405 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | dv_det_code0_mv | 1003 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | t_lead_code0_ps | 125.1 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | t_rep_code0_ps | 26.011 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | t_det_code0_ps | 167.07 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | latch_split_code0_mv | 69.405 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | trip_c1 | 0.97703 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | sae_c1_r1 | 5.4469e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | sae_c1_r10 | 5.4313e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | sae_c1_r11 | 5.4688e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | lead_c1 | 1.2678e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | rep_c1 | 2.8392e-11 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | det_c1 | 1.6776e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | split_c1 | 0.32082 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | latch_c1 | 0.073097 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | dv_det_code1_mv | 1003 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | t_lead_code1_ps | 126.78 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | t_rep_code1_ps | 28.392 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | t_det_code1_ps | 167.76 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | split_code1_mv | 320.82 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | latch_split_code1_mv | 73.097 and 102 more |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | hold | write_hold_sae | 0.36016 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | write_hold_q | 0.023533 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | q_held | 1.98 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | q_min | 1.98 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | q_max | 1.98 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | hold_q_level_mv | 1980 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | sae_peak | 0.00036016 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | rbl_start | 1.98 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | rbl_min | 1.9798 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | hold_rbl_min_mv | 1979.8 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | hold_rbl_droop_mv | 0.18176 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | offset | sa_offset_sigma | 8.9744 mV | at most 12 | met on the schematic | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/offset` |
| ff, -20 C, 1.98 V | offset | sa_offset_nominal | 0.23673 mV | at least -2, at most 2 | met on the schematic | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/offset` |
| ff, -20 C, 1.98 V | offset | bl_start | 2.0095..2.0105(sigma 0.000231) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/offset` |
| ff, -20 C, 1.98 V | offset | blb_start | 2.0094..2.0105(sigma 0.000217) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/offset` |
| ff, -20 C, 1.98 V | offset | bl_end | 1.9037..1.9194(sigma 0.0037) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/offset` |
| ff, -20 C, 1.98 V | offset | blb_end | 1.9057..1.9217(sigma 0.0037) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/offset` |
| ff, -20 C, 1.98 V | offset | common_drop_mv | 96.892..96.983(sigma 0.0224) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/offset` |
| ff, -20 C, 1.98 V | offset | bl_start | 2.0099 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/offset` |
| ff, -20 C, 1.98 V | offset | blb_start | 2.0099 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/offset` |
| ff, -20 C, 1.98 V | offset | bl_end | 1.913 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/offset` |
| ff, -20 C, 1.98 V | offset | blb_end | 1.9128 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/offset` |
| ff, -20 C, 1.98 V | offset | common_drop_mv | 96.964 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/offset` |
| ff, -20 C, 1.98 V | snm | read_snm | 447.49 mV | at least 140 | met on the schematic | `signoff sim signoff/ocarina.toml snm --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/snm` |
| ff, -20 C, 1.98 V | snm | snm_lobe_a_mv | 447.49 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/snm` |
| ff, -20 C, 1.98 V | snm | snm_lobe_b_mv | 447.49 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/snm` |
| ff, -20 C, 1.98 V | write | write_trip | 746.64 mV | at least 300 | met on the schematic | `signoff sim signoff/ocarina.toml write --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/write` |
| sf, 85 C, 1.62 V | macro | function_typical | 512 bits | at least 512 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | function | 512 bits | at least 512 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | read_access | 1.6005 ns | at most 4 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | bitline_split | 348.08 mV | at least 100 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | supply_current | 64.102 uA | at most 80 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | read_access_stretch | 1.6005 ns | at most 3 | met on the schematic (stretch) | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | precharge_lead | 392.69 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | precharge_trail | 1448.3 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | vdd_current | -6.3056e-05 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | vdda_current | -1.0455e-06 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | read_access_cycle | 49 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | bitline_split_max_mv | 360.71 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | t_clk_wlen_ns | 0.2841 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | t_wlen_wl_ns | 0.5904 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | t_rwl_lead_ns | 0.2024 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | t_rwl_rbl_ns | 0.0611 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | t_rbl_sae_ns | 0.2848 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | t_sae_q_ns | 0.5824 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | precharge_margin_ps | 392.69 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | energy_array_pj | 0.0847 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | energy_columns_pj | 2.3914 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | energy_replica_pj | 0.9117 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | energy_rowdec_pj | 0.5439 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | energy_logic_pj | 1.2604 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | energy_total_pj | 5.1921 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | standby | standby_leakage | 78.843 nA | at most 400 | printed only, the row holds at ff_hot (signoff: met on the schematic (stretch)) | `signoff sim signoff/ocarina.toml standby --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/standby` |
| sf, 85 C, 1.62 V | standby | cell_leakage_na | 7.9891 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/standby` |
| sf, 85 C, 1.62 V | standby | macro_vdd_na | 146.57 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/standby` |
| sf, 85 C, 1.62 V | standby | macro_vdda_na | 7.9891 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/standby` |
| sf, 85 C, 1.62 V | standby | macro_standby_na | 154.56 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/standby` |
| sf, 85 C, 1.62 V | replica | replica_split_step | 7.884 mV | at least 1 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | replica_lead_margin | 65.526 ps | at least 1 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | replica_split_default | 338.95 mV | at least 150, at most 500 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | replica_split_code0 | 251.3 mV | at least 92 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | latch_split_default | 102.01 mV | at least 60 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | trip_c0 | 0.76978 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | sae_c0_r1 | 8.9274e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | sae_c0_r10 | 8.9036e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | sae_c0_r11 | 8.9278e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | lead_c0 | 1.9294e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | rep_c0 | 4.5305e-11 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | det_c0 | 2.5847e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | split_c0 | 0.2513 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | latch_c0 | 0.056156 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | dv_det_code0_mv | 850.22 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | t_lead_code0_ps | 192.94 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | t_rep_code0_ps | 45.305 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | t_det_code0_ps | 258.47 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | latch_split_code0_mv | 56.156 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | trip_c1 | 0.76978 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | sae_c1_r1 | 8.9552e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | sae_c1_r10 | 8.93e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | sae_c1_r11 | 8.9967e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | lead_c1 | 1.9543e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | rep_c1 | 4.9267e-11 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | det_c1 | 2.5978e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | split_c1 | 0.25918 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | latch_c1 | 0.059864 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | dv_det_code1_mv | 850.22 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | t_lead_code1_ps | 195.43 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | t_rep_code1_ps | 49.267 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | t_det_code1_ps | 259.78 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | split_code1_mv | 259.18 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | latch_split_code1_mv | 59.864 and 102 more |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | hold | write_hold_sae | 0.30276 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | write_hold_q | 0.0010199 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | q_held | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | q_min | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | q_max | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | hold_q_level_mv | 1620 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | sae_peak | 0.00030276 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | rbl_start | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | rbl_min | 1.6199 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | hold_rbl_min_mv | 1619.9 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | hold_rbl_droop_mv | 0.13662 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | offset | sa_offset_sigma | 8.851 mV | at most 12 | met on the schematic | `signoff sim signoff/ocarina.toml offset --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/offset` |
| sf, 85 C, 1.62 V | offset | sa_offset_nominal | 0.13903 mV | at least -2, at most 2 | met on the schematic | `signoff sim signoff/ocarina.toml offset --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/offset` |
| sf, 85 C, 1.62 V | offset | bl_start | 1.6418..1.6426(sigma 0.000183) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/offset` |
| sf, 85 C, 1.62 V | offset | blb_start | 1.6418..1.6425(sigma 0.000195) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/offset` |
| sf, 85 C, 1.62 V | offset | bl_end | 1.538..1.554(sigma 0.00369) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/offset` |
| sf, 85 C, 1.62 V | offset | blb_end | 1.5404..1.556(sigma 0.00368) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/offset` |
| sf, 85 C, 1.62 V | offset | common_drop_mv | 94.85..94.981(sigma 0.0303) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/offset` |
| sf, 85 C, 1.62 V | offset | bl_start | 1.6422 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/offset` |
| sf, 85 C, 1.62 V | offset | blb_start | 1.6421 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/offset` |
| sf, 85 C, 1.62 V | offset | bl_end | 1.5473 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/offset` |
| sf, 85 C, 1.62 V | offset | blb_end | 1.5471 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/offset` |
| sf, 85 C, 1.62 V | offset | common_drop_mv | 94.912 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/offset` |
| sf, 85 C, 1.62 V | snm | read_snm | 326.45 mV | at least 140 | met on the schematic | `signoff sim signoff/ocarina.toml snm --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/snm` |
| sf, 85 C, 1.62 V | snm | snm_lobe_a_mv | 326.45 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/snm` |
| sf, 85 C, 1.62 V | snm | snm_lobe_b_mv | 326.45 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/snm` |
| sf, 85 C, 1.62 V | write | write_trip | 638.62 mV | at least 300 | met on the schematic | `signoff sim signoff/ocarina.toml write --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/write` |
| fs, -20 C, 1.62 V | macro | function_typical | 512 bits | at least 512 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | function | 512 bits | at least 512 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | read_access | 1.5924 ns | at most 4 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | bitline_split | 322.46 mV | at least 100 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | supply_current | 67.347 uA | at most 80 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | read_access_stretch | 1.5924 ns | at most 3 | met on the schematic (stretch) | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | precharge_lead | 383.37 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | precharge_trail | 1311.5 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | vdd_current | -6.5729e-05 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | vdda_current | -1.6181e-06 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | read_access_cycle | 52 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | bitline_split_max_mv | 331.51 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | t_clk_wlen_ns | 0.3007 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | t_wlen_wl_ns | 0.6114 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | t_rwl_lead_ns | 0.2477 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | t_rwl_rbl_ns | 0.0879 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | t_rbl_sae_ns | 0.3206 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | t_sae_q_ns | 0.5195 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | precharge_margin_ps | 383.37 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | energy_array_pj | 0.1311 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | energy_columns_pj | 2.7036 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | energy_replica_pj | 0.8804 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | energy_rowdec_pj | 0.5208 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | energy_logic_pj | 1.2192 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | energy_total_pj | 5.455 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | standby | standby_leakage | 9.0607 nA | at most 400 | printed only, the row holds at ff_hot (signoff: met on the schematic (stretch)) | `signoff sim signoff/ocarina.toml standby --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/standby` |
| fs, -20 C, 1.62 V | standby | cell_leakage_na | 5.0943 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/standby` |
| fs, -20 C, 1.62 V | standby | macro_vdd_na | 6.253 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/standby` |
| fs, -20 C, 1.62 V | standby | macro_vdda_na | 5.0943 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/standby` |
| fs, -20 C, 1.62 V | standby | macro_standby_na | 11.347 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/standby` |
| fs, -20 C, 1.62 V | replica | replica_split_step | 7.739 mV | at least 1 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | replica_lead_margin | 64.835 ps | at least 1 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | replica_split_default | 291.52 mV | at least 150, at most 500 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | replica_split_code0 | 211.91 mV | at least 92 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | latch_split_default | 105.19 mV | at least 60 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | trip_c0 | 0.89311 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | sae_c0_r1 | 9.4663e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | sae_c0_r10 | 9.4484e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | sae_c0_r11 | 9.4807e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | lead_c0 | 2.2926e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | rep_c0 | 5.9335e-11 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | det_c0 | 2.941e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | split_c0 | 0.21191 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | latch_c0 | 0.054508 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | dv_det_code0_mv | 726.89 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | t_lead_code0_ps | 229.26 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | t_rep_code0_ps | 59.335 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | t_det_code0_ps | 294.1 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | latch_split_code0_mv | 54.508 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | trip_c1 | 0.89307 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | sae_c1_r1 | 9.5001e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | sae_c1_r10 | 9.4819e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | sae_c1_r11 | 9.5584e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | lead_c1 | 2.3143e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | rep_c1 | 6.3131e-11 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | det_c1 | 2.9594e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | split_c1 | 0.21965 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | latch_c1 | 0.058972 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | dv_det_code1_mv | 726.93 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | t_lead_code1_ps | 231.44 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | t_rep_code1_ps | 63.131 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | t_det_code1_ps | 295.94 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | split_code1_mv | 219.65 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | latch_split_code1_mv | 58.972 and 102 more |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | hold | write_hold_sae | 0.2317 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | write_hold_q | 0.012438 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | q_held | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | q_min | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | q_max | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | hold_q_level_mv | 1620 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | sae_peak | 0.0002317 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | rbl_start | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | rbl_min | 1.6198 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | hold_rbl_min_mv | 1619.8 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | hold_rbl_droop_mv | 0.16545 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | offset | sa_offset_sigma | 8.9949 mV | at most 12 | met on the schematic | `signoff sim signoff/ocarina.toml offset --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/offset` |
| fs, -20 C, 1.62 V | offset | sa_offset_nominal | 0.21957 mV | at least -2, at most 2 | met on the schematic | `signoff sim signoff/ocarina.toml offset --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/offset` |
| fs, -20 C, 1.62 V | offset | bl_start | 1.6425..1.6434(sigma 0.000233) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/offset` |
| fs, -20 C, 1.62 V | offset | blb_start | 1.6424..1.6435(sigma 0.000242) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/offset` |
| fs, -20 C, 1.62 V | offset | bl_end | 1.544..1.5597(sigma 0.00377) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/offset` |
| fs, -20 C, 1.62 V | offset | blb_end | 1.5454..1.5621(sigma 0.00379) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/offset` |
| fs, -20 C, 1.62 V | offset | common_drop_mv | 89.825..89.953(sigma 0.0291) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/offset` |
| fs, -20 C, 1.62 V | offset | bl_start | 1.6432 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/offset` |
| fs, -20 C, 1.62 V | offset | blb_start | 1.6432 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/offset` |
| fs, -20 C, 1.62 V | offset | bl_end | 1.5534 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/offset` |
| fs, -20 C, 1.62 V | offset | blb_end | 1.5532 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/offset` |
| fs, -20 C, 1.62 V | offset | common_drop_mv | 89.934 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/offset` |
| fs, -20 C, 1.62 V | snm | read_snm | 453.16 mV | at least 140 | met on the schematic | `signoff sim signoff/ocarina.toml snm --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/snm` |
| fs, -20 C, 1.62 V | snm | snm_lobe_a_mv | 453.16 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/snm` |
| fs, -20 C, 1.62 V | snm | snm_lobe_b_mv | 453.16 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/snm` |
| fs, -20 C, 1.62 V | write | write_trip | 392.62 mV | at least 300 | met on the schematic | `signoff sim signoff/ocarina.toml write --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/write` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | function_typical | 512 bits | at least 512 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | function | 512 bits | at least 512 | met on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | read_access | 1.0162 ns | at most 4 | met on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | bitline_split | 353.03 mV | at least 100 | met on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | supply_current | 138.36 uA | at most 80 | printed only, the row holds at tt (signoff: missed on the schematic) | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | read_access_stretch | 1.0162 ns | at most 3 | met on the schematic (stretch) | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | precharge_lead | 268.42 ps | at least 50 | met on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | precharge_trail | 827.33 ps | at least 50 | met on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | vdd_current | -0.00013569 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | vdda_current | -2.6665e-06 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | read_access_cycle | 59 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | bitline_split_max_mv | 369.48 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | t_clk_wlen_ns | 0.1916 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | t_wlen_wl_ns | 0.3834 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | t_rwl_lead_ns | 0.1442 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | t_rwl_rbl_ns | 0.0477 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | t_rbl_sae_ns | 0.1957 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | t_sae_q_ns | 0.3419 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | precharge_margin_ps | 268.42 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | energy_array_pj | 0.2582 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | energy_columns_pj | 8.0583 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | energy_replica_pj | 1.8046 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | energy_rowdec_pj | 1.3711 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | energy_logic_pj | 2.2052 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | energy_total_pj | 13.697 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | replica_split_step | 7.643 mV | at least 1 | met on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | replica_lead_margin | 45.003 ps | at least 1 | met on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | replica_split_default | 333.03 mV | at least 150, at most 500 | met on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | replica_split_code0 | 252.36 mV | at least 92 | met on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | latch_split_default | 104.41 mV | at least 60 | met on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | trip_c0 | 1.0559 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | sae_c0_r1 | 5.8388e-10 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | sae_c0_r10 | 5.8274e-10 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | sae_c0_r11 | 5.8446e-10 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | lead_c0 | 1.357e-10 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | rep_c0 | 2.7285e-11 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | det_c0 | 1.8071e-10 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | split_c0 | 0.25236 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | latch_c0 | 0.05777 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | dv_det_code0_mv | 924.09 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | t_lead_code0_ps | 135.7 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | t_rep_code0_ps | 27.285 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | t_det_code0_ps | 180.71 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | latch_split_code0_mv | 57.77 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | trip_c1 | 1.0559 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | sae_c1_r1 | 5.8582e-10 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | sae_c1_r10 | 5.8459e-10 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | sae_c1_r11 | 5.8891e-10 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | lead_c1 | 1.3725e-10 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | rep_c1 | 2.9965e-11 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | det_c1 | 1.8152e-10 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | split_c1 | 0.26 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | latch_c1 | 0.061658 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | dv_det_code1_mv | 924.09 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | t_lead_code1_ps | 137.25 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | t_rep_code1_ps | 29.965 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | t_det_code1_ps | 181.52 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | split_code1_mv | 260 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | latch_split_code1_mv | 61.658 and 102 more |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | offset | sa_offset_sigma | 9.1081 mV | at most 12 | met on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/offset` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | offset | sa_offset_nominal | 0.13012 mV | at least -2, at most 2 | met on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/offset` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | offset | bl_start | 2.0108..2.0115(sigma 0.000158) |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/offset` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | offset | blb_start | 2.0108..2.0115(sigma 0.000154) |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/offset` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | offset | bl_end | 1.9129..1.929(sigma 0.00374) |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/offset` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | offset | blb_end | 1.9154..1.931(sigma 0.00372) |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/offset` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | offset | common_drop_mv | 88.749..88.898(sigma 0.0338) |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/offset` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | offset | bl_start | 2.0111 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/offset` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | offset | blb_start | 2.011 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/offset` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | offset | bl_end | 1.9223 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/offset` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | offset | blb_end | 1.9221 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/offset` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | offset | common_drop_mv | 88.831 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/offset` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | function_typical | 512 bits | at least 512 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | function | 512 bits | at least 512 | met on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | read_access | 2.015 ns | at most 4 | met on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | bitline_split | 432.75 mV | at least 100 | met on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | supply_current | 58.351 uA | at most 80 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | read_access_stretch | 2.015 ns | at most 3 | met on the schematic (stretch) | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | precharge_lead | 518.27 ps | at least 50 | met on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | precharge_trail | 938.52 ps | at least 50 | met on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | vdd_current | -5.7671e-05 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | vdda_current | -6.7975e-07 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | read_access_cycle | 34 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | bitline_split_max_mv | 449.94 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | t_clk_wlen_ns | 0.3981 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | t_wlen_wl_ns | 0.75 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | t_rwl_lead_ns | 0.2861 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | t_rwl_rbl_ns | 0.0973 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | t_rbl_sae_ns | 0.3765 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | t_sae_q_ns | 0.6793 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | precharge_margin_ps | 518.27 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | energy_array_pj | 0.0551 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | energy_columns_pj | 2.1603 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | energy_replica_pj | 0.844 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | energy_rowdec_pj | 0.5056 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | energy_logic_pj | 1.1613 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | energy_total_pj | 4.7263 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | replica_split_step | 8.415 mV | at least 1 | met on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | replica_lead_margin | 77.156 ps | at least 1 | met on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | replica_split_default | 382.51 mV | at least 150, at most 500 | met on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | replica_split_code0 | 275.79 mV | at least 92 | met on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | latch_split_default | 121.83 mV | at least 60 | met on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | trip_c0 | 0.78308 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | sae_c0_r1 | 1.1542e-09 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | sae_c0_r10 | 1.1501e-09 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | sae_c0_r11 | 1.1531e-09 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | lead_c0 | 2.6231e-10 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | rep_c0 | 6.8618e-11 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | det_c0 | 3.3946e-10 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | split_c0 | 0.27579 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | latch_c0 | 0.065358 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | dv_det_code0_mv | 836.92 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | t_lead_code0_ps | 262.31 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | t_rep_code0_ps | 68.618 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | t_det_code0_ps | 339.46 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | latch_split_code0_mv | 65.358 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | trip_c1 | 0.783 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | sae_c1_r1 | 1.1577e-09 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | sae_c1_r10 | 1.1532e-09 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | sae_c1_r11 | 1.1615e-09 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | lead_c1 | 2.6538e-10 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | rep_c1 | 7.2956e-11 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | det_c1 | 3.4142e-10 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | split_c1 | 0.28421 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | latch_c1 | 0.069657 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | dv_det_code1_mv | 837 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | t_lead_code1_ps | 265.38 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | t_rep_code1_ps | 72.956 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | t_det_code1_ps | 341.42 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | split_code1_mv | 284.21 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | latch_split_code1_mv | 69.657 and 102 more |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | offset | sa_offset_sigma | 8.7927 mV | at most 12 | met on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml offset --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/offset` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | offset | sa_offset_nominal | 0.23738 mV | at least -2, at most 2 | met on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml offset --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/offset` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | offset | bl_start | 1.6397..1.641(sigma 0.000325) |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml offset --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/offset` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | offset | blb_start | 1.6396..1.641(sigma 0.0003) |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml offset --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/offset` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | offset | bl_end | 1.5338..1.5494(sigma 0.00374) |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml offset --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/offset` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | offset | blb_end | 1.5355..1.5518(sigma 0.00375) |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml offset --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/offset` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | offset | common_drop_mv | 97.165..97.26(sigma 0.0244) |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml offset --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/offset` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | offset | bl_start | 1.6402 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml offset --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/offset` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | offset | blb_start | 1.6401 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml offset --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/offset` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | offset | bl_end | 1.543 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml offset --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/offset` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | offset | blb_end | 1.5428 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml offset --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/offset` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | offset | common_drop_mv | 97.229 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml offset --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/offset` |
