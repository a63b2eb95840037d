* CONTROLLER MODEL
* outputs 60 ns after the clock edge (controller_cosim.inc)
* 4-clock bias wait after reset, for benches that start from a settled operating point
.model controller_model d_cosim simulation="/usr/local/lib/ngspice/ivlng.so" delay=60n
+ sim_args=["$ROOT/build/rtl/controller_cosim_short_wait.vvp"]
+ lib_args=["/usr/local/lib/ngspice/libvvp.so" "/usr/local/lib/ngspice/ivlng.vpi"]
