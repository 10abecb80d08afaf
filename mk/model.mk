# Channel model record targets

MODEL_PARAMS       ?= model/typical.params
CALIBRATION_BENCH  := benches/model/faglo_calibration_tb.sv
CALIBRATION_RECORD := doc/records/calibration.txt
TRANSFER_BENCH     := benches/model/faglo_transfer_tb.sv
TRANSFER_RECORD    := doc/records/transfer.txt

.PHONY: calibration-record transfer-record

# Calibrate the model over fixed-seed offsets with its output noise on
calibration-record:
	scripts/model_record.sh calibration-record $(CALIBRATION_BENCH) $(MODEL_PARAMS) $(CALIBRATION_RECORD)

# Sweep the settled output and the octave steps after one calibration
transfer-record:
	scripts/model_record.sh transfer-record $(TRANSFER_BENCH) $(MODEL_PARAMS) $(TRANSFER_RECORD)
