# DWA LOGIC FOR D_COSIM
DWA_LIB := build/dwa/dwa.so

.PHONY: dwa
dwa: $(DWA_LIB)

# vlnggen takes the library's name from a .v argument only, so it reads the source through a link.
# Compiler flags from the environment are dropped to keep host tuning (-march=native) out of the build.
$(DWA_LIB): rtl/dwa.sv
	rm -rf build/dwa
	mkdir -p build/dwa
	ln -s $(CURDIR)/rtl/dwa.sv build/dwa/dwa.v
	cd build/dwa && env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS -u MAKEFLAGS \
		ngspice -b -- vlnggen -Wall --top-module dwa dwa.v > vlnggen.log 2>&1
	@test -s $@ || { cat build/dwa/vlnggen.log; exit 1; }
