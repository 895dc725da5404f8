# ORFS design config of the block (sdc_block, CD adders) and of its static baseline (sdc_block_static).
# Run by steadydelaycells.block (make block), which sets in the environment:
#   SDC_REPO      the repository,  SDC_BLOCK_BUILD  build/block (WORK_HOME is $(SDC_BLOCK_BUILD)/<variant>)
#   SDC_VARIANT   cd | static
#   SDC_LEFS, SDC_GDS, SDC_DONT_USE   our cells' LEFs, GDS (built into build/cells/) and names
export PLATFORM    = sky130hs
export DESIGN_NICKNAME = sdc_block_$(SDC_VARIANT)

# the block's spec (periods, high time, I/O, corners): read by the SDC too, through SDC_SPEC
include $(SDC_REPO)/block/spec.mk
export SDC_SPEC = $(SDC_REPO)/block/spec.mk
# ABC's delay target: the variant's period in ps (ORFS would take it from a literal `-period` in the SDC)
SDC_FLOW_PERIOD = $(if $(filter static,$(SDC_VARIANT)),$(SPEC_PERIOD_STATIC),$(SPEC_PERIOD_CD))
export ABC_CLOCK_PERIOD_IN_PS = $(shell awk 'BEGIN { print $(SDC_FLOW_PERIOD) * 1000 }')

ifeq ($(SDC_VARIANT),static)
export DESIGN_NAME   = sdc_block_static
# the same adders (sdc_adders.v) with static carry cells (the wrappers' CD = 0 branch)
export VERILOG_FILES = $(SDC_REPO)/block/sdc_block_static.v $(SDC_REPO)/block/sdc_adders.v \
                       $(SDC_REPO)/block/cd_wrap_cells.v
else
export DESIGN_NAME   = sdc_block
# the carry cells' wrapper (cd_wrap_cells.v or cd_wrap_split.v), sdc_every.v and the phase step are picked by
# steadydelaycells.block.design from the cells that have Liberty
export VERILOG_FILES = $(SDC_REPO)/block/sdc_block.v $(SDC_REPO)/block/sdc_adders.v \
                       $(SDC_BLOCK_BUILD)/src/cd_wrap.v $(SDC_BLOCK_BUILD)/src/sdc_every.v \
                       $(SDC_BLOCK_BUILD)/src/cd_step.v
export ADDITIONAL_LEFS = $(SDC_LEFS)
export ADDITIONAL_LIBS = $(SDC_BLOCK_BUILD)/liberty/steadydelaycells_$(SPEC_LIB_tt).lib
export ADDITIONAL_GDS  = $(SDC_GDS)
# our cells only where the Verilog instantiates them: never synthesis', the resizer's or CTS' choice
export DONT_USE_CELLS += $(SDC_DONT_USE)
endif

export SDC_FILE = $(SDC_REPO)/block/constraint.sdc
# the spec's clock back after global routing (write_ref_sdc.tcl drops its waveform)
export POST_GLOBAL_ROUTE_TCL = $(SDC_REPO)/block/restore_clock.tcl

export CORE_UTILIZATION = 40
# 2 um between core and die (default 1): with 1 um an IO pin on met3 at the right edge sat 0.08 um from
# the last met4 strap's met3 via pad on a rail (Magic and KLayout met3.2; the router does not check it)
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60
export TNS_END_PERCENT = 100
ifneq ($(SDC_VARIANT),static)
export PRE_FLOORPLAN_TCL = $(SDC_REPO)/block/dont_touch.tcl
export PRE_CTS_TCL = $(SDC_REPO)/block/dont_touch_off.tcl
# after cts.tcl's repair_timing: the mark off for good, so that the later global connections reach our
# cells' power pins (a dont_touch instance is skipped, ODB-0383, and LVS then finds them unconnected)
export POST_CTS_TCL = $(SDC_REPO)/block/dont_touch_release.tcl
# the phases are skew on purpose: no delay buffers to balance the CD cells' clock pins with the registers',
# and a tree on clk only (-clk_nets clk): the delay line's phase nets are driven by their cd_tbs_1 alone
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -delay_buffer_derate 0 -no_insertion_delay -clk_nets clk
endif
# the kit's dlygate4sd3_1 shows licon.11 in Magic drc(full): keep hold repair off it
export DONT_USE_CELLS += sky130_fd_sc_hs__dlygate4sd3_1
# the static baseline at its best: the flow's timing repair at every stage, global routing's too; the CD
# block's only up to CTS (its CD and phase nets are placed as the Verilog has them)
ifeq ($(SDC_VARIANT),static)
export SKIP_INCREMENTAL_REPAIR = 0
else
export SKIP_INCREMENTAL_REPAIR = 1
endif
# a fixed seed, so that two runs route the same: ORFS passes OR_SEED to the detailed router only
# (scripts/detail_route.tcl, -or_seed). improve_placement (ENABLE_DPO) takes -random_seed too, but ORFS
# passes none: it runs on the tool's default seed.
export OR_SEED = 1
