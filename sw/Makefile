CXX ?= g++
CXXFLAGS ?= -Wall -Wextra -O2
OUT ?= ../build/sw

.PHONY: all clean

all: $(OUT)/libtxclk.so

# compiled as C++ so that the exports keep their extern "C" names
$(OUT)/libtxclk.so: txclk_bringup.c txclk_bringup.h txclk_regs.h
	mkdir -p $(OUT)
	$(CXX) $(CXXFLAGS) -shared -fPIC -x c++ -o $@ txclk_bringup.c

clean:
	rm -f $(OUT)/libtxclk.so
