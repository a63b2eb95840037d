* CONTROLLER MODEL
* outputs 60 ns after the clock edge (controller_cosim.inc)
* 20 us bias wait after reset
.model controller_model d_cosim simulation="/usr/local/lib/ngspice/ivlng.so" delay=60n
+ sim_args=["$ROOT/build/rtl/controller_cosim.vvp"]
+ lib_args=["/usr/local/lib/ngspice/libvvp.so" "/usr/local/lib/ngspice/ivlng.vpi"]
