BUILD       := ../build
COSIM       := $(BUILD)/vga_cal_cosim.so
COSIM_SHORT := $(BUILD)/vga_cal_cosim_t2.so
SOURCES     := vga_cal.sv
IVERILOG    := iverilog -g2012 -Wall -Wno-timescale

.PHONY: all cosim logic reset lint smoke clean

all: lint logic reset cosim

# COSIM LIBRARIES
# vlnggen names its output after a .v source only, so with .sv sources it
# writes .so and _obj_dir. Each library is built in its own folder and
# renamed after the build. The product library tracks with TRACK_COUNT = 32,
# and the short one with 2 for the transistor tracking bench.
cosim: $(COSIM) $(COSIM_SHORT)

$(COSIM): TRACK_COUNT := 32
$(COSIM): OBJ := $(BUILD)/cosim
$(COSIM_SHORT): TRACK_COUNT := 2
$(COSIM_SHORT): OBJ := $(BUILD)/cosim_t2

$(COSIM) $(COSIM_SHORT): vga_cal_cosim.sv $(SOURCES)
	rm -rf $(OBJ) $@
	mkdir -p $(OBJ)
	cd $(OBJ) && ngspice vlnggen -- --build-jobs 1 --top-module vga_cal_cosim \
		-GTRACK_COUNT=$(TRACK_COUNT) $(abspath vga_cal_cosim.sv $(SOURCES)) \
		> vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $(OBJ)/.so || { cat $(OBJ)/vlnggen.log; \
		echo "vlnggen produced no library"; exit 1; }
	mv $(OBJ)/.so $@

# LOGIC BENCHES
# A target fails unless its bench prints its figure. The value is judged by signoff, so a
# planted fault shows as a figure rather than as a failed command.
logic: $(SOURCES) tb_vga_cal.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -o $(BUILD)/tb_vga_cal.vvp tb_vga_cal.sv $(SOURCES)
	vvp -n $(BUILD)/tb_vga_cal.vvp | tee $(BUILD)/tb_vga_cal.log
	@grep -q '^failures = [0-9][0-9]*$$' $(BUILD)/tb_vga_cal.log

reset: $(SOURCES) tb_vga_cal_reset.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -o $(BUILD)/tb_vga_cal_reset.vvp tb_vga_cal_reset.sv $(SOURCES)
	vvp -n $(BUILD)/tb_vga_cal_reset.vvp | tee $(BUILD)/tb_vga_cal_reset.log
	@grep -q '^reset_unknowns = [0-9][0-9]*$$' $(BUILD)/tb_vga_cal_reset.log

lint:
	verilator --lint-only -Wall --top-module vga_cal_cosim vga_cal_cosim.sv $(SOURCES)

# The deck opens the library by a path relative to the repository root.
smoke: $(COSIM)
	cd .. && ngspice -b benches/cosim_smoke.sp | tee build/cosim_smoke.log
	@grep -q '^cal_clocks = 49$$' $(BUILD)/cosim_smoke.log
	@grep -q '^code = 31$$' $(BUILD)/cosim_smoke.log
	@grep -q '^trim_half = 1$$' $(BUILD)/cosim_smoke.log

clean:
	rm -rf $(BUILD)/cosim $(BUILD)/cosim_t2 $(COSIM) $(COSIM_SHORT) \
		$(BUILD)/tb_vga_cal*.vvp $(BUILD)/tb_vga_cal*.log $(BUILD)/cosim_smoke.log
