# SHRIKE logic bench
# Builds into build/logic under the project root, after the model's own build (make -f model/Makefile).

HERE := $(dir $(lastword $(MAKEFILE_LIST)))
ROOT := $(HERE)../..
BUILD := $(ROOT)/build/logic
MODEL := $(ROOT)/build/model

CXX := g++
CXXFLAGS := -std=c++17 -O2 -g -Wall -Wextra -Wpedantic
INCLUDES := -I$(ROOT)/model -I$(HERE)
LIBS := $(MODEL)/libshrike_loop.a $(MODEL)/verilated/libVshrike_logic.a $(MODEL)/verilated/libverilated.a \
	-pthread -latomic

SOURCES := harness cases
OBJECTS := $(addprefix $(BUILD)/,$(addsuffix .o,$(SOURCES)))
HEADERS := $(HERE)harness.h $(wildcard $(ROOT)/model/*.h)

.PHONY: all clean
.DELETE_ON_ERROR:

all: $(BUILD)/logic_cases

$(BUILD)/%.o: $(HERE)%.cpp $(HEADERS)
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) $(INCLUDES) -c -o $@ $<

# Relink whenever the model or the Verilated logic is rebuilt
$(BUILD)/logic_cases: $(OBJECTS) $(MODEL)/libshrike_loop.a $(MODEL)/verilated/libVshrike_logic.a
	$(CXX) -o $@ $(OBJECTS) $(LIBS)

clean:
	rm -rf $(BUILD)
