# Device, delay and bitline tables from ngspice, and the first-cut sizes taken from them

PYTHON ?= python3
TABLES_DIR ?= build/tables

.PHONY: tables sizing

tables: $(TABLES_DIR)/bitline.csv

# bitline.csv is written last, so it stands for the whole set
$(TABLES_DIR)/bitline.csv: ocarina/tables.py ocarina/spice.py spice/ocarina_bitcell.sp
	$(PYTHON) -m ocarina.tables --out $(TABLES_DIR) --jobs 2

sizing: $(TABLES_DIR)/bitline.csv
	$(PYTHON) -m ocarina.sizing --tables $(TABLES_DIR)
