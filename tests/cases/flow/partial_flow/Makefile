all:
	@echo "Running floorplan.tcl, stage 2_1_floorplan"

run:
	@true
