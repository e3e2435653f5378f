# RTL list as a Makefile states it, for the model's source reader
RTL     := rtl/sar_clock_gate.sv \
           rtl/sar_control.sv rtl/sar_adc8_cosim.sv
COSIM   := build/logic/sar_adc8_cosim.so
