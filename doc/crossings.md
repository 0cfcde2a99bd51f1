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

7 row results fail:

- ss, 85 C, 1.62 V, macro, write_droop: missed on the schematic; the row is on the pending list with its reason
- ff, 85 C, 1.62 V, macro, write_droop: missed on the schematic; the row is on the pending list with its reason
- ff, -20 C, 1.98 V, macro, write_droop: missed on the schematic; the row is on the pending list with its reason
- sf, 85 C, 1.62 V, macro, write_droop: missed on the schematic; the row is on the pending list with its reason
- fs, -20 C, 1.62 V, macro, write_droop: missed on the schematic; the row is on the pending list with its reason
- ff, 85 C, 1.98 V, extracted wire capacitance high, macro, write_droop: missed on the schematic; the row is on the pending list with its reason
- ss, -20 C, 1.62 V, extracted wire capacitance low, macro, write_droop: missed on the schematic; the row is on the pending list with its reason

| Crossing | Bench | Row or figure | Value | Limit | Status | Command |
|---|---|---|---|---|---|---|
| ss, 85 C, 1.62 V | macro | function_typical | 512 bits | at least 512 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | function | 512 bits | at least 512 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | read_access | 2.468 ns | at most 4 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | bitline_split | 257.49 mV | at least 100 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | supply_current | 70.626 uA | at most 80 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | read_access_stretch | 2.468 ns | at most 3 | met on the schematic (stretch) | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | precharge_lead | 529.25 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | precharge_trail | 1211 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | read_swing | 319.94 mV | at most 900 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | write_droop | 374.27 mV | at most 100 | **FAILS**: missed on the schematic | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | vdd_current | -6.9634e-05 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | vdda_current | -9.9203e-07 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | wl_fall_after_sae_ps | -233.1 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | read_access_cycle | 16 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | bitline_split_max_mv | 270.03 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | t_clk_wlen_ns | 0.4004 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | t_wlen_wl_ns | 0.7677 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | t_rwl_lead_ns | 0.2016 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | t_rwl_rbl_ns | 0.1312 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | t_rbl_sae_ns | 0.59 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | t_sae_q_ns | 0.7803 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | precharge_margin_ps | 529.25 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | energy_array_pj | 0.0803 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | energy_columns_pj | 2.028 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | energy_replica_pj | 1.5053 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | energy_rowdec_pj | 0.6165 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | energy_logic_pj | 1.4904 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | macro | energy_total_pj | 5.7206 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/macro` |
| ss, 85 C, 1.62 V | standby | standby_leakage | 7.127 nA | at most 400 | printed only, the row holds at ff_hot (signoff: met on the schematic (stretch)) | `signoff sim signoff/ocarina.toml standby --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/standby` |
| ss, 85 C, 1.62 V | standby | array_standby | 7.127 nA | at most 400 | printed only, the row holds at ff_hot (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml standby --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/standby` |
| ss, 85 C, 1.62 V | standby | macro_standby | 8.0283 nA | at most 2000 | printed only, the row holds at ff_hot (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml standby --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/standby` |
| ss, 85 C, 1.62 V | standby | standby_settled | -0.033223 nA | at least -2, at most 2 | met on the schematic | `signoff sim signoff/ocarina.toml standby --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/standby` |
| ss, 85 C, 1.62 V | standby | cell_leakage_na | 2.958 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/standby` |
| ss, 85 C, 1.62 V | standby | macro_vdd_na | 5.0704 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/standby` |
| ss, 85 C, 1.62 V | standby | macro_vdda_na | 2.958 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/standby` |
| ss, 85 C, 1.62 V | standby | macro_early_na | 8.0616 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/standby` |
| ss, 85 C, 1.62 V | phases | phases_function | 96 bits | at least 96, at most 96 | met on the schematic | `signoff sim signoff/ocarina.toml phases --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/phases` |
| ss, 85 C, 1.62 V | phases | phases_bits_read | 96 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/phases` |
| ss, 85 C, 1.62 V | phases | bitline_edge0_mv | 1620 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/phases` |
| ss, 85 C, 1.62 V | phases | bitline_edge1_mv | 1620 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/phases` |
| ss, 85 C, 1.62 V | phases | bitline_edge2_mv | 1619 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/phases` |
| ss, 85 C, 1.62 V | phases | bitline_edge3_mv | 1619.4 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/phases` |
| ss, 85 C, 1.62 V | phases | bitline_edge4_mv | 1571.2 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/phases` |
| ss, 85 C, 1.62 V | phases | bitline_edge5_mv | 1572.1 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/phases` |
| ss, 85 C, 1.62 V | phases | bitline_edge6_mv | 1570.4 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/phases` |
| ss, 85 C, 1.62 V | phases | bitline_edge7_mv | 1618.9 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/phases` |
| ss, 85 C, 1.62 V | phases | bitline_edge8_mv | 1619.1 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/phases` |
| ss, 85 C, 1.62 V | phases | bitline_edge9_mv | 1573.2 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/phases` |
| ss, 85 C, 1.62 V | phases | bitline_edge10_mv | 1572.1 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/phases` |
| ss, 85 C, 1.62 V | phases | bitline_edge11_mv | 1564.4 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/phases` |
| ss, 85 C, 1.62 V | phases | bitline_edge_min_mv | 1564.4 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/phases` |
| ss, 85 C, 1.62 V | phases | restore_unfinished | 0 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/phases` |
| ss, 85 C, 1.62 V | phases | restore_max_ns | 0.6496 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/phases` |
| ss, 85 C, 1.62 V | replica | replica_split_step | 8.793 mV | at least 1 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | replica_lead_margin | 364.72 ps | at least 1 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | replica_split_default | 228.64 mV | at least 150, at most 500 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | replica_split_code0 | 142.31 mV | at least 92 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | latch_split_default | 207.06 mV | at least 60 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | iso_lead | 140.4 ps | at least 0 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | trip_c0 | 0.79121 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | sae_c0_r1 | 1.5318e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | sae_c0_r10 | 1.5279e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | sae_c0_r11 | 1.5337e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | lead_c0 | 1.9334e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | rep_c0 | 8.5331e-11 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | det_c0 | 5.5806e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | split_c0 | 0.14231 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | latch_c0 | 0.13018 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | closed_c0 | 1.7255e-07 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | fired_c0 | 1.7269e-07 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | bl_low_c0 | 1.3117 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | blb_low_c0 | 1.5495 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | dv_det_code0_mv | 828.79 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | t_lead_code0_ps | 193.34 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | t_rep_code0_ps | 85.331 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | t_det_code0_ps | 558.06 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | latch_split_code0_mv | 130.18 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | iso_lead_code0_ps | 140.4 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | swing_code0_mv | 308.31 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | trip_c1 | 0.7912 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | sae_c1_r1 | 1.5373e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | sae_c1_r10 | 1.5331e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | sae_c1_r11 | 1.5458e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | lead_c1 | 1.9721e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | rep_c1 | 9.1407e-11 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | det_c1 | 5.6101e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | split_c1 | 0.15111 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | replica | latch_c1 | 0.13791 and 151 more |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/replica` |
| ss, 85 C, 1.62 V | hold | write_hold_sae | 0.046511 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | write_hold_q | 0.0010744 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | write_hold_excess | 0.33982 nA | at most 100 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | q_held | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | q_min | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | q_max | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | hold_q_level_mv | 1620 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | sae_peak | 4.6512e-05 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | rbl_start | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | rbl_min | 1.6199 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | hold_rbl_min_mv | 1619.9 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | hold_rbl_droop_mv | 0.069003 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | deselected_vdd | -1.2249e-09 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | deselected_vdda | -4.067e-10 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | write_vdd | -1.5634e-09 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | write_vdda | -4.0794e-10 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | hold_deselected_na | 1.6316 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | hold | hold_write_na | 1.9714 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/hold` |
| ss, 85 C, 1.62 V | offset | sa_offset_sigma | 9.4808 mV | at most 12 | met on the schematic | `signoff sim signoff/ocarina.toml offset --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/offset` |
| ss, 85 C, 1.62 V | offset | sa_offset_nominal | -0.51854 mV | at least -2, at most 2 | met on the schematic | `signoff sim signoff/ocarina.toml offset --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/offset` |
| ss, 85 C, 1.62 V | offset | bl_start | 1.656..1.6567(sigma 0.000172) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/offset` |
| ss, 85 C, 1.62 V | offset | blb_start | 1.6558..1.6567(sigma 0.0002) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/offset` |
| ss, 85 C, 1.62 V | offset | bl_end | 1.5672..1.5847(sigma 0.004) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/offset` |
| ss, 85 C, 1.62 V | offset | blb_end | 1.5653..1.5826(sigma 0.00398) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/offset` |
| ss, 85 C, 1.62 V | offset | common_drop_mv | 81.662..81.736(sigma 0.0194) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/offset` |
| ss, 85 C, 1.62 V | offset | bl_start | 1.6564 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/offset` |
| ss, 85 C, 1.62 V | offset | blb_start | 1.6563 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/offset` |
| ss, 85 C, 1.62 V | offset | bl_end | 1.5744 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/offset` |
| ss, 85 C, 1.62 V | offset | blb_end | 1.5749 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/offset` |
| ss, 85 C, 1.62 V | offset | common_drop_mv | 81.691 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/offset` |
| ss, 85 C, 1.62 V | snm | read_snm | 389.83 mV | at least 140 | met on the schematic | `signoff sim signoff/ocarina.toml snm --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/snm` |
| ss, 85 C, 1.62 V | snm | snm_lobe_a_mv | 389.83 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/snm` |
| ss, 85 C, 1.62 V | snm | snm_lobe_b_mv | 389.83 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/snm` |
| ss, 85 C, 1.62 V | write | write_trip | 535.62 mV | at least 300 | met on the schematic | `signoff sim signoff/ocarina.toml write --corner ss_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_hot_low/write` |
| ff, 85 C, 1.62 V | macro | function_typical | 512 bits | at least 512 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | function | 512 bits | at least 512 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | read_access | 1.6715 ns | at most 4 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | bitline_split | 292.43 mV | at least 100 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | supply_current | 72.794 uA | at most 80 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | read_access_stretch | 1.6715 ns | at most 3 | met on the schematic (stretch) | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | precharge_lead | 377.56 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | precharge_trail | 915.21 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | read_swing | 355.36 mV | at most 900 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | write_droop | 494.74 mV | at most 100 | **FAILS**: missed on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | vdd_current | -7.1657e-05 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | vdda_current | -1.1368e-06 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | wl_fall_after_sae_ps | -134.66 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | read_access_cycle | 16 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | bitline_split_max_mv | 305.72 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | t_clk_wlen_ns | 0.2596 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | t_wlen_wl_ns | 0.561 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | t_rwl_lead_ns | 0.1416 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | t_rwl_rbl_ns | 0.0793 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | t_rbl_sae_ns | 0.3827 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | t_sae_q_ns | 0.5306 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | precharge_margin_ps | 377.56 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | energy_array_pj | 0.0919 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | energy_columns_pj | 2.0391 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | energy_replica_pj | 1.5435 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | energy_rowdec_pj | 0.6333 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | energy_logic_pj | 1.5883 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | macro | energy_total_pj | 5.8962 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/macro` |
| ff, 85 C, 1.62 V | standby | standby_leakage | 74.439 nA | at most 400 | met on the schematic (stretch) | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/standby` |
| ff, 85 C, 1.62 V | standby | array_standby | 74.439 nA | at most 400 | met on the schematic | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/standby` |
| ff, 85 C, 1.62 V | standby | macro_standby | 85.635 nA | at most 2000 | met on the schematic | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/standby` |
| ff, 85 C, 1.62 V | standby | standby_settled | 0.0524 nA | at least -2, at most 2 | met on the schematic | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/standby` |
| ff, 85 C, 1.62 V | standby | cell_leakage_na | 11.866 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/standby` |
| ff, 85 C, 1.62 V | standby | macro_vdd_na | 73.768 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/standby` |
| ff, 85 C, 1.62 V | standby | macro_vdda_na | 11.866 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/standby` |
| ff, 85 C, 1.62 V | standby | macro_early_na | 85.582 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/standby` |
| ff, 85 C, 1.62 V | phases | phases_function | 96 bits | at least 96, at most 96 | met on the schematic | `signoff sim signoff/ocarina.toml phases --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/phases` |
| ff, 85 C, 1.62 V | phases | phases_bits_read | 96 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/phases` |
| ff, 85 C, 1.62 V | phases | bitline_edge0_mv | 1620 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/phases` |
| ff, 85 C, 1.62 V | phases | bitline_edge1_mv | 1619.9 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/phases` |
| ff, 85 C, 1.62 V | phases | bitline_edge2_mv | 1619.8 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/phases` |
| ff, 85 C, 1.62 V | phases | bitline_edge3_mv | 1620 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/phases` |
| ff, 85 C, 1.62 V | phases | bitline_edge4_mv | 1620.1 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/phases` |
| ff, 85 C, 1.62 V | phases | bitline_edge5_mv | 1619.9 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/phases` |
| ff, 85 C, 1.62 V | phases | bitline_edge6_mv | 1619.8 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/phases` |
| ff, 85 C, 1.62 V | phases | bitline_edge7_mv | 1619.8 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/phases` |
| ff, 85 C, 1.62 V | phases | bitline_edge8_mv | 1620 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/phases` |
| ff, 85 C, 1.62 V | phases | bitline_edge9_mv | 1620 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/phases` |
| ff, 85 C, 1.62 V | phases | bitline_edge10_mv | 1619.9 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/phases` |
| ff, 85 C, 1.62 V | phases | bitline_edge11_mv | 1620 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/phases` |
| ff, 85 C, 1.62 V | phases | bitline_edge_min_mv | 1619.8 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/phases` |
| ff, 85 C, 1.62 V | phases | restore_unfinished | 0 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/phases` |
| ff, 85 C, 1.62 V | phases | restore_max_ns | 0.4612 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/phases` |
| ff, 85 C, 1.62 V | replica | replica_split_step | 8.071 mV | at least 1 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | replica_lead_margin | 224.72 ps | at least 1 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | replica_split_default | 275.26 mV | at least 150, at most 500 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | replica_split_code0 | 177.86 mV | at least 92 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | latch_split_default | 225.96 mV | at least 60 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | iso_lead | 65.5 ps | at least 0 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | trip_c0 | 0.80645 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | sae_c0_r1 | 1.0443e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | sae_c0_r10 | 1.0419e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | sae_c0_r11 | 1.0446e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | lead_c0 | 1.4292e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | rep_c0 | 5.218e-11 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | det_c0 | 3.6765e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | split_c0 | 0.17786 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | latch_c0 | 0.14903 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | closed_c0 | 1.721e-07 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | fired_c0 | 1.7217e-07 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | bl_low_c0 | 1.2802 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | blb_low_c0 | 1.5506 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | dv_det_code0_mv | 813.55 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | t_lead_code0_ps | 142.92 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | t_rep_code0_ps | 52.18 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | t_det_code0_ps | 367.65 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | latch_split_code0_mv | 149.03 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | iso_lead_code0_ps | 65.5 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | swing_code0_mv | 339.82 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | trip_c1 | 0.80645 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | sae_c1_r1 | 1.0476e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | sae_c1_r10 | 1.0448e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | sae_c1_r11 | 1.0525e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | lead_c1 | 1.4604e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | rep_c1 | 5.6489e-11 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | det_c1 | 3.6934e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | split_c1 | 0.18593 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | replica | latch_c1 | 0.15531 and 151 more |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/replica` |
| ff, 85 C, 1.62 V | hold | write_hold_sae | 0.055062 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | write_hold_q | 0.00099346 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | write_hold_excess | 19.718 nA | at most 100 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | q_held | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | q_min | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | q_max | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | hold_q_level_mv | 1620 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | sae_peak | 5.5062e-05 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | rbl_start | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | rbl_min | 1.6199 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | hold_rbl_min_mv | 1620 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | hold_rbl_droop_mv | 0.050649 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | deselected_vdd | -2.3715e-08 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | deselected_vdda | -1.4547e-09 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | write_vdd | -4.3422e-08 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | write_vdda | -1.4661e-09 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | hold_deselected_na | 25.17 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | hold | hold_write_na | 44.888 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/hold` |
| ff, 85 C, 1.62 V | offset | sa_offset_sigma | 9.5652 mV | at most 12 | met on the schematic | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/offset` |
| ff, 85 C, 1.62 V | offset | sa_offset_nominal | -0.55002 mV | at least -2, at most 2 | met on the schematic | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/offset` |
| ff, 85 C, 1.62 V | offset | bl_start | 1.6603..1.6617(sigma 0.000365) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/offset` |
| ff, 85 C, 1.62 V | offset | blb_start | 1.6604..1.6618(sigma 0.000378) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/offset` |
| ff, 85 C, 1.62 V | offset | bl_end | 1.5673..1.5845(sigma 0.00396) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/offset` |
| ff, 85 C, 1.62 V | offset | blb_end | 1.5654..1.5825(sigma 0.00395) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/offset` |
| ff, 85 C, 1.62 V | offset | common_drop_mv | 86.573..86.704(sigma 0.033) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/offset` |
| ff, 85 C, 1.62 V | offset | bl_start | 1.6611 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/offset` |
| ff, 85 C, 1.62 V | offset | blb_start | 1.661 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/offset` |
| ff, 85 C, 1.62 V | offset | bl_end | 1.5742 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/offset` |
| ff, 85 C, 1.62 V | offset | blb_end | 1.5746 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/offset` |
| ff, 85 C, 1.62 V | offset | common_drop_mv | 86.649 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/offset` |
| ff, 85 C, 1.62 V | snm | read_snm | 336.89 mV | at least 140 | met on the schematic | `signoff sim signoff/ocarina.toml snm --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/snm` |
| ff, 85 C, 1.62 V | snm | snm_lobe_a_mv | 336.89 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/snm` |
| ff, 85 C, 1.62 V | snm | snm_lobe_b_mv | 336.89 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/snm` |
| ff, 85 C, 1.62 V | write | write_trip | 634.62 mV | at least 300 | met on the schematic | `signoff sim signoff/ocarina.toml write --corner ff_hot -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ff_hot_low/write` |
| ff, -20 C, 1.98 V | macro | function_typical | 512 bits | at least 512 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | function | 512 bits | at least 512 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | read_access | 1.1586 ns | at most 4 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | bitline_split | 377.75 mV | at least 100 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | supply_current | 87.787 uA | at most 80 | printed only, the row holds at tt (signoff: missed on the schematic) | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | read_access_stretch | 1.1586 ns | at most 3 | met on the schematic (stretch) | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | precharge_lead | 263.12 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | precharge_trail | 598 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | read_swing | 416.99 mV | at most 900 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | write_droop | 769.44 mV | at most 100 | **FAILS**: missed on the schematic | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | vdd_current | -8.6468e-05 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | vdda_current | -1.319e-06 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | wl_fall_after_sae_ps | -102.78 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | read_access_cycle | 49 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | bitline_split_max_mv | 433.47 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | t_clk_wlen_ns | 0.1969 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | t_wlen_wl_ns | 0.3877 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | t_rwl_lead_ns | 0.1016 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | t_rwl_rbl_ns | 0.0499 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | t_rbl_sae_ns | 0.2784 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | t_sae_q_ns | 0.3473 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | precharge_margin_ps | 263.12 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | energy_array_pj | 0.1305 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | energy_columns_pj | 2.9809 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | energy_replica_pj | 2.2776 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | energy_rowdec_pj | 0.9362 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | energy_logic_pj | 2.3654 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | macro | energy_total_pj | 8.6907 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/macro` |
| ff, -20 C, 1.98 V | standby | standby_leakage | 6.242 nA | at most 400 | met on the schematic (stretch) | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/standby` |
| ff, -20 C, 1.98 V | standby | array_standby | 6.242 nA | at most 400 | met on the schematic | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/standby` |
| ff, -20 C, 1.98 V | standby | macro_standby | 8.2512 nA | at most 2000 | met on the schematic | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/standby` |
| ff, -20 C, 1.98 V | standby | standby_settled | 0.77384 nA | at least -2, at most 2 | met on the schematic | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/standby` |
| ff, -20 C, 1.98 V | standby | cell_leakage_na | 3.4556 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/standby` |
| ff, -20 C, 1.98 V | standby | macro_vdd_na | 4.7956 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/standby` |
| ff, -20 C, 1.98 V | standby | macro_vdda_na | 3.4556 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/standby` |
| ff, -20 C, 1.98 V | standby | macro_early_na | 7.4773 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/standby` |
| ff, -20 C, 1.98 V | phases | phases_function | 96 bits | at least 96, at most 96 | met on the schematic | `signoff sim signoff/ocarina.toml phases --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/phases` |
| ff, -20 C, 1.98 V | phases | phases_bits_read | 96 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/phases` |
| ff, -20 C, 1.98 V | phases | bitline_edge0_mv | 1980 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/phases` |
| ff, -20 C, 1.98 V | phases | bitline_edge1_mv | 1980 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/phases` |
| ff, -20 C, 1.98 V | phases | bitline_edge2_mv | 1979.9 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/phases` |
| ff, -20 C, 1.98 V | phases | bitline_edge3_mv | 1980 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/phases` |
| ff, -20 C, 1.98 V | phases | bitline_edge4_mv | 1979.9 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/phases` |
| ff, -20 C, 1.98 V | phases | bitline_edge5_mv | 1979.9 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/phases` |
| ff, -20 C, 1.98 V | phases | bitline_edge6_mv | 1979.9 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/phases` |
| ff, -20 C, 1.98 V | phases | bitline_edge7_mv | 1979.9 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/phases` |
| ff, -20 C, 1.98 V | phases | bitline_edge8_mv | 1980 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/phases` |
| ff, -20 C, 1.98 V | phases | bitline_edge9_mv | 1979.9 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/phases` |
| ff, -20 C, 1.98 V | phases | bitline_edge10_mv | 1980 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/phases` |
| ff, -20 C, 1.98 V | phases | bitline_edge11_mv | 1979.9 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/phases` |
| ff, -20 C, 1.98 V | phases | bitline_edge_min_mv | 1979.9 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/phases` |
| ff, -20 C, 1.98 V | phases | restore_unfinished | 0 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/phases` |
| ff, -20 C, 1.98 V | phases | restore_max_ns | 0.3556 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/phases` |
| ff, -20 C, 1.98 V | replica | replica_split_step | 9.872 mV | at least 1 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | replica_lead_margin | 159.57 ps | at least 1 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | replica_split_default | 312.69 mV | at least 150, at most 500 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | replica_split_code0 | 188.99 mV | at least 92 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | latch_split_default | 255.01 mV | at least 60 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | iso_lead | 57.6 ps | at least 0 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | trip_c0 | 0.90605 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | sae_c0_r1 | 7.1653e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | sae_c0_r10 | 7.1539e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | sae_c0_r11 | 7.1704e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | lead_c0 | 1.0009e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | rep_c0 | 3.2279e-11 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | det_c0 | 2.5965e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | split_c0 | 0.18899 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | latch_c0 | 0.15796 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | closed_c0 | 1.7177e-07 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | fired_c0 | 1.7182e-07 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | bl_low_c0 | 1.5509 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | blb_low_c0 | 1.8949 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | dv_det_code0_mv | 1073.9 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | t_lead_code0_ps | 100.09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | t_rep_code0_ps | 32.279 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | t_det_code0_ps | 259.65 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | latch_split_code0_mv | 157.96 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | iso_lead_code0_ps | 57.6 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | swing_code0_mv | 429.07 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | trip_c1 | 0.90615 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | sae_c1_r1 | 7.1833e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | sae_c1_r10 | 7.1719e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | sae_c1_r11 | 7.2201e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | lead_c1 | 1.0234e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | rep_c1 | 3.5297e-11 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | det_c1 | 2.6065e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | split_c1 | 0.19886 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | replica | latch_c1 | 0.16565 and 151 more |  | figure only | `signoff sim signoff/ocarina.toml replica --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/replica` |
| ff, -20 C, 1.98 V | hold | write_hold_sae | 0.074485 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | write_hold_q | 0.0019473 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | write_hold_excess | -0.031243 nA | at most 100 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | q_held | 1.98 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | q_min | 1.98 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | q_max | 1.98 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | hold_q_level_mv | 1980 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | sae_peak | 7.4485e-05 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | rbl_start | 1.98 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | rbl_min | 1.9799 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | hold_rbl_min_mv | 1979.9 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | hold_rbl_droop_mv | 0.055148 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | deselected_vdd | -6.2124e-10 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | deselected_vdda | -4.4846e-10 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | write_vdd | -5.8099e-10 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | write_vdda | -4.5747e-10 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | hold_deselected_na | 1.0697 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | hold | hold_write_na | 1.0385 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/hold` |
| ff, -20 C, 1.98 V | offset | sa_offset_sigma | 9.5823 mV | at most 12 | met on the schematic | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/offset` |
| ff, -20 C, 1.98 V | offset | sa_offset_nominal | -0.64802 mV | at least -2, at most 2 | met on the schematic | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/offset` |
| ff, -20 C, 1.98 V | offset | bl_start | 2.027..2.0278(sigma 0.000188) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/offset` |
| ff, -20 C, 1.98 V | offset | blb_start | 2.0269..2.0279(sigma 0.000219) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/offset` |
| ff, -20 C, 1.98 V | offset | bl_end | 1.9315..1.9487(sigma 0.00397) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/offset` |
| ff, -20 C, 1.98 V | offset | blb_end | 1.9296..1.9468(sigma 0.00392) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/offset` |
| ff, -20 C, 1.98 V | offset | common_drop_mv | 88.415..88.54(sigma 0.0292) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/offset` |
| ff, -20 C, 1.98 V | offset | bl_start | 2.0274 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/offset` |
| ff, -20 C, 1.98 V | offset | blb_start | 2.0274 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/offset` |
| ff, -20 C, 1.98 V | offset | bl_end | 1.9387 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/offset` |
| ff, -20 C, 1.98 V | offset | blb_end | 1.9392 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/offset` |
| ff, -20 C, 1.98 V | offset | common_drop_mv | 88.476 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/offset` |
| ff, -20 C, 1.98 V | snm | read_snm | 419.86 mV | at least 140 | met on the schematic | `signoff sim signoff/ocarina.toml snm --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/snm` |
| ff, -20 C, 1.98 V | snm | snm_lobe_a_mv | 419.86 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/snm` |
| ff, -20 C, 1.98 V | snm | snm_lobe_b_mv | 419.86 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/snm` |
| ff, -20 C, 1.98 V | write | write_trip | 869.62 mV | at least 300 | met on the schematic | `signoff sim signoff/ocarina.toml write --corner ff_hot -j 1 --at temp=-20 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_cold_high/write` |
| sf, 85 C, 1.62 V | macro | function_typical | 512 bits | at least 512 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | function | 512 bits | at least 512 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | read_access | 2.011 ns | at most 4 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | bitline_split | 286.75 mV | at least 100 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | supply_current | 70.463 uA | at most 80 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | read_access_stretch | 2.011 ns | at most 3 | met on the schematic (stretch) | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | precharge_lead | 441.95 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | precharge_trail | 1014.7 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | read_swing | 307 mV | at most 900 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | write_droop | 516.67 mV | at most 100 | **FAILS**: missed on the schematic | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | vdd_current | -6.9581e-05 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | vdda_current | -8.8249e-07 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | wl_fall_after_sae_ps | -150.42 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | read_access_cycle | 57 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | bitline_split_max_mv | 327.85 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | t_clk_wlen_ns | 0.3024 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | t_wlen_wl_ns | 0.6895 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | t_rwl_lead_ns | 0.1814 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | t_rwl_rbl_ns | 0.0777 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | t_rbl_sae_ns | 0.4695 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | t_sae_q_ns | 0.6533 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | precharge_margin_ps | 441.95 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | energy_array_pj | 0.0714 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | energy_columns_pj | 1.9728 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | energy_replica_pj | 1.5057 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | energy_rowdec_pj | 0.6225 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | energy_logic_pj | 1.5349 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | macro | energy_total_pj | 5.7074 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/macro` |
| sf, 85 C, 1.62 V | standby | standby_leakage | 10.979 nA | at most 400 | printed only, the row holds at ff_hot (signoff: met on the schematic (stretch)) | `signoff sim signoff/ocarina.toml standby --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/standby` |
| sf, 85 C, 1.62 V | standby | array_standby | 10.979 nA | at most 400 | printed only, the row holds at ff_hot (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml standby --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/standby` |
| sf, 85 C, 1.62 V | standby | macro_standby | 14.76 nA | at most 2000 | printed only, the row holds at ff_hot (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml standby --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/standby` |
| sf, 85 C, 1.62 V | standby | standby_settled | 0.92142 nA | at least -2, at most 2 | met on the schematic | `signoff sim signoff/ocarina.toml standby --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/standby` |
| sf, 85 C, 1.62 V | standby | cell_leakage_na | 3.4483 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/standby` |
| sf, 85 C, 1.62 V | standby | macro_vdd_na | 11.312 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/standby` |
| sf, 85 C, 1.62 V | standby | macro_vdda_na | 3.4483 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/standby` |
| sf, 85 C, 1.62 V | standby | macro_early_na | 13.838 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/standby` |
| sf, 85 C, 1.62 V | phases | phases_function | 96 bits | at least 96, at most 96 | met on the schematic | `signoff sim signoff/ocarina.toml phases --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/phases` |
| sf, 85 C, 1.62 V | phases | phases_bits_read | 96 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/phases` |
| sf, 85 C, 1.62 V | phases | bitline_edge0_mv | 1620 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/phases` |
| sf, 85 C, 1.62 V | phases | bitline_edge1_mv | 1620 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/phases` |
| sf, 85 C, 1.62 V | phases | bitline_edge2_mv | 1619.8 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/phases` |
| sf, 85 C, 1.62 V | phases | bitline_edge3_mv | 1619.9 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/phases` |
| sf, 85 C, 1.62 V | phases | bitline_edge4_mv | 1613.3 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/phases` |
| sf, 85 C, 1.62 V | phases | bitline_edge5_mv | 1613.2 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/phases` |
| sf, 85 C, 1.62 V | phases | bitline_edge6_mv | 1613.9 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/phases` |
| sf, 85 C, 1.62 V | phases | bitline_edge7_mv | 1619.8 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/phases` |
| sf, 85 C, 1.62 V | phases | bitline_edge8_mv | 1619.9 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/phases` |
| sf, 85 C, 1.62 V | phases | bitline_edge9_mv | 1613.3 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/phases` |
| sf, 85 C, 1.62 V | phases | bitline_edge10_mv | 1613.1 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/phases` |
| sf, 85 C, 1.62 V | phases | bitline_edge11_mv | 1615.2 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/phases` |
| sf, 85 C, 1.62 V | phases | bitline_edge_min_mv | 1613.1 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/phases` |
| sf, 85 C, 1.62 V | phases | restore_unfinished | 0 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/phases` |
| sf, 85 C, 1.62 V | phases | restore_max_ns | 0.6075 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/phases` |
| sf, 85 C, 1.62 V | replica | replica_split_step | 8.666 mV | at least 1 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | replica_lead_margin | 261.6 ps | at least 1 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | replica_split_default | 281.36 mV | at least 150, at most 500 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | replica_split_code0 | 175.26 mV | at least 92 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | latch_split_default | 226.24 mV | at least 60 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | iso_lead | 74.6 ps | at least 0 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | trip_c0 | 0.72599 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | sae_c0_r1 | 1.2272e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | sae_c0_r10 | 1.2259e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | sae_c0_r11 | 1.2283e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | lead_c0 | 1.6995e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | rep_c0 | 5.6545e-11 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | det_c0 | 4.3155e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | split_c0 | 0.17526 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | latch_c0 | 0.14601 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | closed_c0 | 1.7229e-07 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | fired_c0 | 1.7236e-07 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | bl_low_c0 | 1.318 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | blb_low_c0 | 1.556 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | dv_det_code0_mv | 894.01 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | t_lead_code0_ps | 169.95 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | t_rep_code0_ps | 56.545 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | t_det_code0_ps | 431.55 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | latch_split_code0_mv | 146.01 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | iso_lead_code0_ps | 74.7 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | swing_code0_mv | 302.03 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | trip_c1 | 0.72608 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | sae_c1_r1 | 1.2302e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | sae_c1_r10 | 1.2286e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | sae_c1_r11 | 1.2372e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | lead_c1 | 1.7408e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | rep_c1 | 6.1648e-11 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | det_c1 | 4.3319e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | split_c1 | 0.18393 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | replica | latch_c1 | 0.1525 and 151 more |  | figure only | `signoff sim signoff/ocarina.toml replica --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/replica` |
| sf, 85 C, 1.62 V | hold | write_hold_sae | 0.047788 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | write_hold_q | 0.00095068 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | write_hold_excess | 0.21682 nA | at most 100 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | q_held | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | q_min | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | q_max | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | hold_q_level_mv | 1620 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | sae_peak | 4.7788e-05 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | rbl_start | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | rbl_min | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | hold_rbl_min_mv | 1620 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | hold_rbl_droop_mv | 0.046807 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | deselected_vdd | -2.8202e-09 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | deselected_vdda | -4.6438e-10 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | write_vdd | -2.9492e-09 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | write_vdda | -5.5225e-10 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | hold_deselected_na | 3.2846 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | hold | hold_write_na | 3.5014 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/hold` |
| sf, 85 C, 1.62 V | offset | sa_offset_sigma | 9.4504 mV | at most 12 | met on the schematic | `signoff sim signoff/ocarina.toml offset --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/offset` |
| sf, 85 C, 1.62 V | offset | sa_offset_nominal | -0.54853 mV | at least -2, at most 2 | met on the schematic | `signoff sim signoff/ocarina.toml offset --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/offset` |
| sf, 85 C, 1.62 V | offset | bl_start | 1.6564..1.6578(sigma 0.000348) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/offset` |
| sf, 85 C, 1.62 V | offset | blb_start | 1.6567..1.6578(sigma 0.000323) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/offset` |
| sf, 85 C, 1.62 V | offset | bl_end | 1.5637..1.5809(sigma 0.00388) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/offset` |
| sf, 85 C, 1.62 V | offset | blb_end | 1.5618..1.5789(sigma 0.00398) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/offset` |
| sf, 85 C, 1.62 V | offset | common_drop_mv | 86.374..86.437(sigma 0.0156) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/offset` |
| sf, 85 C, 1.62 V | offset | bl_start | 1.6574 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/offset` |
| sf, 85 C, 1.62 V | offset | blb_start | 1.6574 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/offset` |
| sf, 85 C, 1.62 V | offset | bl_end | 1.5708 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/offset` |
| sf, 85 C, 1.62 V | offset | blb_end | 1.5712 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/offset` |
| sf, 85 C, 1.62 V | offset | common_drop_mv | 86.415 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/offset` |
| sf, 85 C, 1.62 V | snm | read_snm | 305.28 mV | at least 140 | met on the schematic | `signoff sim signoff/ocarina.toml snm --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/snm` |
| sf, 85 C, 1.62 V | snm | snm_lobe_a_mv | 305.28 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/snm` |
| sf, 85 C, 1.62 V | snm | snm_lobe_b_mv | 305.28 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/snm` |
| sf, 85 C, 1.62 V | write | write_trip | 707.61 mV | at least 300 | met on the schematic | `signoff sim signoff/ocarina.toml write --corner sf_cold -j 1 --at temp=85 --at vdd=1.62 --at vdda=1.62 --out build/crossings/sf_hot/write` |
| fs, -20 C, 1.62 V | macro | function_typical | 512 bits | at least 512 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | function | 512 bits | at least 512 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | read_access | 2.0498 ns | at most 4 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | bitline_split | 238.75 mV | at least 100 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | supply_current | 68.997 uA | at most 80 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | read_access_stretch | 2.0498 ns | at most 3 | met on the schematic (stretch) | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | precharge_lead | 422.06 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | precharge_trail | 1024.7 ps | at least 50 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | read_swing | 325.29 mV | at most 900 | met on the schematic | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | write_droop | 367.82 mV | at most 100 | **FAILS**: missed on the schematic | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | vdd_current | -6.8059e-05 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | vdda_current | -9.3749e-07 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | wl_fall_after_sae_ps | -203.56 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | read_access_cycle | 16 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | bitline_split_max_mv | 250.05 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | t_clk_wlen_ns | 0.3145 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | t_wlen_wl_ns | 0.6598 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | t_rwl_lead_ns | 0.1743 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | t_rwl_rbl_ns | 0.1008 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | t_rbl_sae_ns | 0.5128 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | t_sae_q_ns | 0.6362 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | precharge_margin_ps | 422.06 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | energy_array_pj | 0.0758 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | energy_columns_pj | 1.9687 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | energy_replica_pj | 1.4524 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | energy_rowdec_pj | 0.6026 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | energy_logic_pj | 1.4892 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | macro | energy_total_pj | 5.5886 |  | figure only | `signoff sim signoff/ocarina.toml macro --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/macro` |
| fs, -20 C, 1.62 V | standby | standby_leakage | 3.4628 nA | at most 400 | printed only, the row holds at ff_hot (signoff: met on the schematic (stretch)) | `signoff sim signoff/ocarina.toml standby --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/standby` |
| fs, -20 C, 1.62 V | standby | array_standby | 3.4628 nA | at most 400 | printed only, the row holds at ff_hot (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml standby --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/standby` |
| fs, -20 C, 1.62 V | standby | macro_standby | 4.7597 nA | at most 2000 | printed only, the row holds at ff_hot (signoff: met on the schematic) | `signoff sim signoff/ocarina.toml standby --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/standby` |
| fs, -20 C, 1.62 V | standby | standby_settled | -1.1408 nA | at least -2, at most 2 | met on the schematic | `signoff sim signoff/ocarina.toml standby --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/standby` |
| fs, -20 C, 1.62 V | standby | cell_leakage_na | 1.5746 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/standby` |
| fs, -20 C, 1.62 V | standby | macro_vdd_na | 3.1851 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/standby` |
| fs, -20 C, 1.62 V | standby | macro_vdda_na | 1.5746 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/standby` |
| fs, -20 C, 1.62 V | standby | macro_early_na | 5.9005 |  | figure only | `signoff sim signoff/ocarina.toml standby --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/standby` |
| fs, -20 C, 1.62 V | phases | phases_function | 96 bits | at least 96, at most 96 | met on the schematic | `signoff sim signoff/ocarina.toml phases --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/phases` |
| fs, -20 C, 1.62 V | phases | phases_bits_read | 96 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/phases` |
| fs, -20 C, 1.62 V | phases | bitline_edge0_mv | 1620 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/phases` |
| fs, -20 C, 1.62 V | phases | bitline_edge1_mv | 1620 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/phases` |
| fs, -20 C, 1.62 V | phases | bitline_edge2_mv | 1619.9 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/phases` |
| fs, -20 C, 1.62 V | phases | bitline_edge3_mv | 1620 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/phases` |
| fs, -20 C, 1.62 V | phases | bitline_edge4_mv | 1619.4 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/phases` |
| fs, -20 C, 1.62 V | phases | bitline_edge5_mv | 1619.5 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/phases` |
| fs, -20 C, 1.62 V | phases | bitline_edge6_mv | 1619.5 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/phases` |
| fs, -20 C, 1.62 V | phases | bitline_edge7_mv | 1619.8 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/phases` |
| fs, -20 C, 1.62 V | phases | bitline_edge8_mv | 1620 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/phases` |
| fs, -20 C, 1.62 V | phases | bitline_edge9_mv | 1619.6 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/phases` |
| fs, -20 C, 1.62 V | phases | bitline_edge10_mv | 1619.4 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/phases` |
| fs, -20 C, 1.62 V | phases | bitline_edge11_mv | 1619.4 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/phases` |
| fs, -20 C, 1.62 V | phases | bitline_edge_min_mv | 1619.4 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/phases` |
| fs, -20 C, 1.62 V | phases | restore_unfinished | 0 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/phases` |
| fs, -20 C, 1.62 V | phases | restore_max_ns | 0.5222 |  | figure only | `signoff sim signoff/ocarina.toml phases --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/phases` |
| fs, -20 C, 1.62 V | replica | replica_split_step | 7.157 mV | at least 1 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | replica_lead_margin | 313.21 ps | at least 1 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | replica_split_default | 231.51 mV | at least 150, at most 500 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | replica_split_code0 | 144.13 mV | at least 92 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | latch_split_default | 214.61 mV | at least 60 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | iso_lead | 124.9 ps | at least 0 | met on the schematic | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | trip_c0 | 0.78812 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | sae_c0_r1 | 1.2806e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | sae_c0_r10 | 1.2795e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | sae_c0_r11 | 1.2832e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | lead_c0 | 1.6141e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | rep_c0 | 7.9703e-11 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | det_c0 | 4.7462e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | split_c0 | 0.14413 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | latch_c0 | 0.13494 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | closed_c0 | 1.723e-07 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | fired_c0 | 1.7243e-07 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | bl_low_c0 | 1.3201 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | blb_low_c0 | 1.5507 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | dv_det_code0_mv | 831.88 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | t_lead_code0_ps | 161.41 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | t_rep_code0_ps | 79.703 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | t_det_code0_ps | 474.62 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | latch_split_code0_mv | 134.94 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | iso_lead_code0_ps | 124.9 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | swing_code0_mv | 299.89 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | trip_c1 | 0.78859 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | sae_c1_r1 | 1.2848e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | sae_c1_r10 | 1.2833e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | sae_c1_r11 | 1.2929e-09 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | lead_c1 | 1.6491e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | rep_c1 | 8.4465e-11 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | det_c1 | 4.7711e-10 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | split_c1 | 0.15129 |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | replica | latch_c1 | 0.14155 and 151 more |  | figure only | `signoff sim signoff/ocarina.toml replica --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/replica` |
| fs, -20 C, 1.62 V | hold | write_hold_sae | 0.044906 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | write_hold_q | 0.0011455 mV | at most 180 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | write_hold_excess | 0.024566 nA | at most 100 | met on the schematic | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | q_held | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | q_min | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | q_max | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | hold_q_level_mv | 1620 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | sae_peak | 4.4905e-05 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | rbl_start | 1.62 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | rbl_min | 1.6199 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | hold_rbl_min_mv | 1619.9 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | hold_rbl_droop_mv | 0.067096 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | deselected_vdd | -3.5029e-10 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | deselected_vdda | -2.1955e-10 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | write_vdd | -3.6993e-10 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | write_vdda | -2.2448e-10 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | hold_deselected_na | 0.56984 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | hold | hold_write_na | 0.59441 |  | figure only | `signoff sim signoff/ocarina.toml hold --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/hold` |
| fs, -20 C, 1.62 V | offset | sa_offset_sigma | 9.4428 mV | at most 12 | met on the schematic | `signoff sim signoff/ocarina.toml offset --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/offset` |
| fs, -20 C, 1.62 V | offset | sa_offset_nominal | -0.44513 mV | at least -2, at most 2 | met on the schematic | `signoff sim signoff/ocarina.toml offset --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/offset` |
| fs, -20 C, 1.62 V | offset | bl_start | 1.655..1.6568(sigma 0.00054) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/offset` |
| fs, -20 C, 1.62 V | offset | blb_start | 1.6549..1.657(sigma 0.000542) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/offset` |
| fs, -20 C, 1.62 V | offset | bl_end | 1.5655..1.5826(sigma 0.00398) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/offset` |
| fs, -20 C, 1.62 V | offset | blb_end | 1.5634..1.5805(sigma 0.00398) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/offset` |
| fs, -20 C, 1.62 V | offset | common_drop_mv | 82.803..82.883(sigma 0.0193) |  | figure only | `signoff sim signoff/ocarina.toml offset --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/offset` |
| fs, -20 C, 1.62 V | offset | bl_start | 1.6563 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/offset` |
| fs, -20 C, 1.62 V | offset | blb_start | 1.6562 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/offset` |
| fs, -20 C, 1.62 V | offset | bl_end | 1.5732 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/offset` |
| fs, -20 C, 1.62 V | offset | blb_end | 1.5735 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/offset` |
| fs, -20 C, 1.62 V | offset | common_drop_mv | 82.874 |  | figure only | `signoff sim signoff/ocarina.toml offset --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/offset` |
| fs, -20 C, 1.62 V | snm | read_snm | 432.23 mV | at least 140 | met on the schematic | `signoff sim signoff/ocarina.toml snm --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/snm` |
| fs, -20 C, 1.62 V | snm | snm_lobe_a_mv | 432.23 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/snm` |
| fs, -20 C, 1.62 V | snm | snm_lobe_b_mv | 432.23 |  | figure only | `signoff sim signoff/ocarina.toml snm --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/snm` |
| fs, -20 C, 1.62 V | write | write_trip | 479.6 mV | at least 300 | met on the schematic | `signoff sim signoff/ocarina.toml write --corner fs_hot -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/fs_cold/write` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | function_typical | 512 bits | at least 512 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | function | 512 bits | at least 512 | met on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | read_access | 1.2436 ns | at most 4 | met on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | bitline_split | 304.67 mV | at least 100 | met on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | supply_current | 97.362 uA | at most 80 | printed only, the row holds at tt (signoff: missed on the schematic) | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | read_access_stretch | 1.2436 ns | at most 3 | met on the schematic (stretch) | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | precharge_lead | 285.88 ps | at least 50 | met on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | precharge_trail | 683.85 ps | at least 50 | met on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | read_swing | 472.92 mV | at most 900 | met on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | write_droop | 632.89 mV | at most 100 | **FAILS**: missed on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | vdd_current | -9.5957e-05 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | vdda_current | -1.4046e-06 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | wl_fall_after_sae_ps | -97.151 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | read_access_cycle | 38 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | bitline_split_max_mv | 392.49 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | t_clk_wlen_ns | 0.2069 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | t_wlen_wl_ns | 0.409 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | t_rwl_lead_ns | 0.1076 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | t_rwl_rbl_ns | 0.0553 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | t_rbl_sae_ns | 0.3013 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | t_sae_q_ns | 0.3787 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | precharge_margin_ps | 285.88 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | energy_array_pj | 0.139 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | energy_columns_pj | 3.3436 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | energy_replica_pj | 2.5831 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | energy_rowdec_pj | 1.0103 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | energy_logic_pj | 2.5626 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | macro | energy_total_pj | 9.6386 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml macro --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/macro` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | replica_split_step | 9.937 mV | at least 1 | met on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | replica_lead_margin | 169.86 ps | at least 1 | met on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | replica_split_default | 317.35 mV | at least 150, at most 500 | met on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | replica_split_code0 | 208.73 mV | at least 92 | met on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | latch_split_default | 242.55 mV | at least 60 | met on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | iso_lead | 52.2 ps | at least 0 | met on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | trip_c0 | 0.98225 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | sae_c0_r1 | 7.647e-10 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | sae_c0_r10 | 7.6324e-10 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | sae_c0_r11 | 7.6541e-10 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | lead_c0 | 1.0716e-10 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | rep_c0 | 3.395e-11 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | det_c0 | 2.7702e-10 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | split_c0 | 0.20873 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | latch_c0 | 0.16151 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | closed_c0 | 1.7182e-07 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | fired_c0 | 1.7187e-07 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | bl_low_c0 | 1.5224 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | blb_low_c0 | 1.8913 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | dv_det_code0_mv | 997.75 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | t_lead_code0_ps | 107.16 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | t_rep_code0_ps | 33.95 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | t_det_code0_ps | 277.02 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | latch_split_code0_mv | 161.51 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | iso_lead_code0_ps | 52.4 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | swing_code0_mv | 457.55 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | trip_c1 | 0.98225 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | sae_c1_r1 | 7.6706e-10 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | sae_c1_r10 | 7.6557e-10 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | sae_c1_r11 | 7.7106e-10 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | lead_c1 | 1.0929e-10 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | rep_c1 | 3.7356e-11 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | det_c1 | 2.7806e-10 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | split_c1 | 0.21867 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | replica | latch_c1 | 0.16892 and 151 more |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml replica --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/replica` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | offset | sa_offset_sigma | 9.8807 mV | at most 12 | met on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/offset` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | offset | sa_offset_nominal | -0.75219 mV | at least -2, at most 2 | met on the schematic | `signoff sim build/crossings/ff_wire_high/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/offset` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | offset | bl_start | 2.0296..2.0304(sigma 0.000206) |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/offset` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | offset | blb_start | 2.0296..2.0305(sigma 0.000218) |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/offset` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | offset | bl_end | 1.941..1.9587(sigma 0.00406) |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/offset` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | offset | blb_end | 1.9394..1.9572(sigma 0.00407) |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/offset` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | offset | common_drop_mv | 81.058..81.12(sigma 0.0146) |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/offset` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | offset | bl_start | 2.0301 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/offset` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | offset | blb_start | 2.0301 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/offset` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | offset | bl_end | 1.9487 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/offset` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | offset | blb_end | 1.9493 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/offset` |
| ff, 85 C, 1.98 V, extracted wire capacitance high | offset | common_drop_mv | 81.078 |  | figure only | `signoff sim build/crossings/ff_wire_high/ocarina.toml offset --corner ff_hot -j 1 --at temp=85 --at vdd=1.98 --at vdda=1.98 --out build/crossings/ff_wire_high/offset` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | function_typical | 512 bits | at least 512 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | function | 512 bits | at least 512 | met on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | read_access | 2.5163 ns | at most 4 | met on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | bitline_split | 242.13 mV | at least 100 | met on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | supply_current | 65.456 uA | at most 80 | printed only, the row holds at tt (signoff: met on the schematic) | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | read_access_stretch | 2.5163 ns | at most 3 | met on the schematic (stretch) | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | precharge_lead | 577.64 ps | at least 50 | met on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | precharge_trail | 1253 ps | at least 50 | met on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | read_swing | 320.43 mV | at most 900 | met on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | write_droop | 542.67 mV | at most 100 | **FAILS**: missed on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | vdd_current | -6.4626e-05 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | vdda_current | -8.3051e-07 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | wl_fall_after_sae_ps | -249.6 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | read_access_cycle | 18 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | bitline_split_max_mv | 328.17 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | t_clk_wlen_ns | 0.4187 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | t_wlen_wl_ns | 0.8152 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | t_rwl_lead_ns | 0.2075 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | t_rwl_rbl_ns | 0.1086 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | t_rbl_sae_ns | 0.6108 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | t_sae_q_ns | 0.7706 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | precharge_margin_ps | 577.64 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | energy_array_pj | 0.0672 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | energy_columns_pj | 1.8354 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | energy_replica_pj | 1.3947 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | energy_rowdec_pj | 0.5878 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | energy_logic_pj | 1.4168 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | macro | energy_total_pj | 5.3018 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml macro --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/macro` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | replica_split_step | 8.615 mV | at least 1 | met on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | replica_lead_margin | 367.24 ps | at least 1 | met on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | replica_split_default | 283.42 mV | at least 150, at most 500 | met on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | replica_split_code0 | 178.22 mV | at least 92 | met on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | latch_split_default | 254.97 mV | at least 60 | met on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | iso_lead | 134 ps | at least 0 | met on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | trip_c0 | 0.69694 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | sae_c0_r1 | 1.5672e-09 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | sae_c0_r10 | 1.5612e-09 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | sae_c0_r11 | 1.5647e-09 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | lead_c0 | 1.9183e-10 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | rep_c0 | 9.0918e-11 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | det_c0 | 5.5907e-10 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | split_c0 | 0.17822 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | latch_c0 | 0.16504 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | closed_c0 | 1.7259e-07 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | fired_c0 | 1.7272e-07 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | bl_low_c0 | 1.362 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | blb_low_c0 | 1.5567 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | dv_det_code0_mv | 923.06 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | t_lead_code0_ps | 191.83 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | t_rep_code0_ps | 90.918 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | t_det_code0_ps | 559.07 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | latch_split_code0_mv | 165.04 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | iso_lead_code0_ps | 134 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | swing_code0_mv | 258 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | trip_c1 | 0.69686 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | sae_c1_r1 | 1.5712e-09 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | sae_c1_r10 | 1.565e-09 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | sae_c1_r11 | 1.5754e-09 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | lead_c1 | 1.9649e-10 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | rep_c1 | 9.6559e-11 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | det_c1 | 5.618e-10 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | split_c1 | 0.18683 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | replica | latch_c1 | 0.17255 and 151 more |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml replica --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/replica` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | offset | sa_offset_sigma | 9.2321 mV | at most 12 | met on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml offset --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/offset` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | offset | sa_offset_nominal | -0.39103 mV | at least -2, at most 2 | met on the schematic | `signoff sim build/crossings/ss_wire_low/ocarina.toml offset --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/offset` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | offset | bl_start | 1.6524..1.6536(sigma 0.000297) |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml offset --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/offset` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | offset | blb_start | 1.6523..1.6537(sigma 0.000332) |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml offset --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/offset` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | offset | bl_end | 1.5565..1.5736(sigma 0.00397) |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml offset --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/offset` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | offset | blb_end | 1.5546..1.5714(sigma 0.00385) |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml offset --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/offset` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | offset | common_drop_mv | 88.939..89.017(sigma 0.02) |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml offset --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/offset` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | offset | bl_start | 1.6528 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml offset --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/offset` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | offset | blb_start | 1.6528 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml offset --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/offset` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | offset | bl_end | 1.5637 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml offset --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/offset` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | offset | blb_end | 1.564 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml offset --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/offset` |
| ss, -20 C, 1.62 V, extracted wire capacitance low | offset | common_drop_mv | 88.98 |  | figure only | `signoff sim build/crossings/ss_wire_low/ocarina.toml offset --corner ss_cold -j 1 --at temp=-20 --at vdd=1.62 --at vdda=1.62 --out build/crossings/ss_wire_low/offset` |
