# SHRIKE loop model
# Builds into build/model under the project root, from the root (make -f model/Makefile) or here (make -C model).

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SOURCE := $(ROOT)/model
BUILD := $(ROOT)/build/model
VERILATED := $(BUILD)/verilated

VERILATOR ?= verilator
VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
CXX := g++
CXXFLAGS := -std=c++17 -O2 -g -Wall -Wextra -Wpedantic
LOGIC_CXXFLAGS := -std=c++20 -O2 -g -Wall
MAKEFLAGS += -j 2

# Logic sources, through the simulation file list once it exists
SIM_LIST := $(wildcard $(ROOT)/rtl/sim.f)
ifneq ($(SIM_LIST),)
RTL_ARGS := -f rtl/sim.f
RTL_FILES := $(addprefix $(ROOT)/,$(shell cat $(SIM_LIST)))
else
RTL_FILES := $(wildcard $(ROOT)/rtl/*.sv $(ROOT)/rtl/sim/*.sv)
RTL_ARGS := $(RTL_FILES)
endif

MODEL_SOURCES := parameters filter regulator ring loop phase spectrum hal
MODEL_OBJECTS := $(addprefix $(BUILD)/,$(addsuffix .o,$(MODEL_SOURCES)))
LOGIC_OBJECT := $(BUILD)/logic.o
LOGIC_ARCHIVES := $(VERILATED)/libVshrike_logic.a $(VERILATED)/libverilated.a
LIBRARY := $(BUILD)/libshrike_loop.a
INCLUDES := -I$(SOURCE) -I$(ROOT)/sw
LOGIC_INCLUDES := -I$(SOURCE) -isystem $(VERILATED) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd
LIBS := $(LIBRARY) $(LOGIC_ARCHIVES) -pthread -latomic

.PHONY: all check clean
.DELETE_ON_ERROR:

all: $(BUILD)/shrike_model $(BUILD)/model_check

# Verilate the logic. The delay cell models need --timing. Verilator starts every signal at 0,
# so without --x-initial-edge a reset that is low from the start never triggers the flops'
# asynchronous reset, and the fb_clk domain keeps N = 0 until its first edge, which never comes.
$(VERILATED)/Vshrike_logic.mk: $(RTL_FILES) $(SIM_LIST) $(SOURCE)/Makefile
	@mkdir -p $(VERILATED)
	cd $(ROOT) && $(VERILATOR) --cc --timing --x-initial-edge -Wno-fatal --top-module shrike_logic \
	  -Mdir $(VERILATED) $(RTL_ARGS)

$(LOGIC_ARCHIVES) &: $(VERILATED)/Vshrike_logic.mk
	$(MAKE) -C $(VERILATED) -f Vshrike_logic.mk OPT_FAST=-O2 OPT_SLOW=-O1 VM_PARALLEL_BUILDS=1

$(LOGIC_OBJECT): $(SOURCE)/logic.cpp $(SOURCE)/logic.h $(LOGIC_ARCHIVES)
	$(CXX) $(LOGIC_CXXFLAGS) $(LOGIC_INCLUDES) -c -o $@ $<

$(BUILD)/%.o: $(SOURCE)/%.cpp $(wildcard $(SOURCE)/*.h)
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) $(INCLUDES) -c -o $@ $<

# The bring-up HAL's C side
$(BUILD)/hal.o: $(ROOT)/sw/shrike_hal.h

$(LIBRARY): $(MODEL_OBJECTS) $(LOGIC_OBJECT)
	rm -f $@
	ar rcs $@ $^

$(BUILD)/shrike_model: $(BUILD)/main.o $(LIBRARY) $(LOGIC_ARCHIVES)
	$(CXX) -o $@ $< $(LIBS)

$(BUILD)/model_check: $(BUILD)/check.o $(LIBRARY) $(LOGIC_ARCHIVES)
	$(CXX) -o $@ $< $(LIBS)

# Unit tests of the model
check: $(BUILD)/model_check
	$(BUILD)/model_check

clean:
	rm -rf $(BUILD)
