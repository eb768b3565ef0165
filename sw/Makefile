# SHRIKE bring-up routine and its cases against the loop model
# Builds into build/bringup under the project root, after the model's own build (make -f model/Makefile).
# SW and BUILD can point at a copy of the routine and a folder of its own.

HERE := $(dir $(lastword $(MAKEFILE_LIST)))
ROOT := $(abspath $(HERE)..)
SW ?= $(ROOT)/sw
BUILD ?= $(ROOT)/build/bringup
MODEL := $(ROOT)/build/model

CC := gcc
CXX := g++
# The model can throw through the routine's frames, so the C side keeps unwind tables
CFLAGS := -std=c99 -O2 -g -Wall -Wextra -Wpedantic -fexceptions
CXXFLAGS := -std=c++17 -O2 -g -Wall -Wextra -Wpedantic
LIBS := $(MODEL)/libshrike_loop.a $(MODEL)/verilated/libVshrike_logic.a $(MODEL)/verilated/libverilated.a \
	-pthread -latomic

.PHONY: all clean
.DELETE_ON_ERROR:

all: $(BUILD)/bringup_cases

$(BUILD)/shrike_bringup.o: $(SW)/shrike_bringup.c $(SW)/shrike_bringup.h $(SW)/shrike_hal.h
	@mkdir -p $(BUILD)
	$(CC) $(CFLAGS) -I$(SW) -c -o $@ $<

$(BUILD)/bringup_cases.o: $(ROOT)/sw/bringup_cases.cpp $(SW)/shrike_bringup.h $(SW)/shrike_hal.h $(wildcard $(ROOT)/model/*.h)
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -I$(SW) -I$(ROOT)/model -c -o $@ $<

$(BUILD)/bringup_cases: $(BUILD)/bringup_cases.o $(BUILD)/shrike_bringup.o $(MODEL)/libshrike_loop.a
	$(CXX) -o $@ $(BUILD)/bringup_cases.o $(BUILD)/shrike_bringup.o $(LIBS)

clean:
	rm -rf $(BUILD)
