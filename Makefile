CELLS = alrim_core alrim_bias alrim_buffer alrim_detector alrim_trackhold alrim_comparator

.PHONY: all netlist logic logic-bench flow model twotone layout layout-plot rules antenna test tt comparator crossings rc schematic plots technique clean

all: netlist logic model layout

netlist:
	tclsh scripts/netlist.tcl $(CELLS)

logic:
	tclsh scripts/logic.tcl

logic-bench:
	signoff sim signoff/alrim.toml logic --corner tt --out build/logic_bench

# alrim_cal through the stock OpenROAD flow, into build/flow
flow:
	tclsh scripts/flow.tcl

model:
	mkdir -p build/model
	openvaf src/model/alrim_lna.va -o build/model/alrim_lna.osdi

# the transistors' two tones beside the model's, at ff_cold and ss_cold
twotone: all
	signoff sim benches/hand.toml twotone --corner ff_cold,ss_cold -j 2 --samples 0 --out build/twotone
	signoff sim signoff/alrim.toml model --corner ff_cold,ss_cold -j 2 --out build/twotone_model

layout:
	rm -f build/layout/alrim_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/alrim_core.tcl < /dev/null
	$(PYTHON_EXE) layout/alrim_core_fix.py build/layout/alrim_core.gds

rules: layout
	$(PYTHON_EXE) scripts/layout_rules.py build/layout/alrim_core.gds

# the kit's antenna rules on the drawn core, which signoff's drawn checks leave out
antenna: layout
	rm -f build/layout/antenna.lyrdb
	klayout -b -r layout/antenna.drc -rd input=$(CURDIR)/build/layout/alrim_core.gds -rd top_cell=alrim_core -rd report=$(CURDIR)/build/layout/antenna.lyrdb > build/layout/antenna.log
	$(PYTHON_EXE) scripts/markers.py build/layout/antenna.lyrdb

layout-plot: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/plot_layout.py -rd gds=build/layout/alrim_core.gds -rd png=doc/alrim_core_layout.png

test: all
	tclsh scripts/test.tcl

tt: all
	signoff sim signoff/alrim.toml system --corner tt

# the crossings of the corners and the schematic's own figures, run by hand for the design notes and the datasheet
crossings: all
	signoff sim benches/crossings.toml cal stab bank current detector comparator --corner ff_hot_low,ff_hot_low_wcs,ss_cold_bcs,sf_typ,fs_typ --samples 0 -j 8 --out build/crossings

# the calibration at the corner of most noise with the core's wire resistance extracted too
rc: all
	signoff sim benches/rc.toml cal --corner ss_hot_bcs --samples 0 --out build/rc

schematic: all
	signoff sim signoff/alrim.toml cal system stab --schematic --samples 0 -j 8 --out build/schematic

comparator: all
	signoff sim signoff/alrim.toml comparator --corner tt
	signoff sim signoff/alrim.toml comparator_cells --corner tt

# the technique's published expressions and this design's own beside the extracted core at tt
technique: all
	signoff sim signoff/alrim.toml technique --corner tt --samples 0 --out build/technique
	tclsh scripts/technique.tcl build/technique

# the datasheet's plots from fresh runs on the extracted core, drawn in build/plots and copied to doc only
# once all four are drawn
plots: all
	command -v gnuplot > /dev/null || (apt-get update && apt-get install -y gnuplot-nox)
	rm -rf build/curves build/cal_plot build/plots
	signoff sim benches/hand.toml curves --corner tt,ss_hot_bcs --samples 0 --out build/curves
	signoff sim signoff/alrim.toml cal --corner tt --samples 0 --out build/cal_plot
	tclsh scripts/plot_tables.tcl build/curves build/cal_plot build/plots
	gnuplot -e "data='build/plots/gain_s11_tt'; out='build/plots/gain_s11_tt.png'" scripts/gain_s11.gp
	gnuplot -e "data='build/plots/gain_s11_ss_hot_bcs'; out='build/plots/gain_s11_ss_hot_bcs.png'" scripts/gain_s11.gp
	gnuplot -e "data='build/plots/noise_figure'; out='build/plots/noise_figure.png'" scripts/noise_figure.gp
	gnuplot -e "data='build/plots/calibration'; out='build/plots/calibration.png'" scripts/calibration.gp
	cp build/plots/gain_s11_tt.png build/plots/gain_s11_ss_hot_bcs.png build/plots/noise_figure.png build/plots/calibration.png doc/

clean:
	rm -rf build
