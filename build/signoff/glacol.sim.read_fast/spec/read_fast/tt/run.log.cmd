cd /work/main/build/signoff/glacol.sim.read_fast/spec/read_fast/tt && stdbuf -oL ngspice -b /work/main/build/signoff/glacol.sim.read_fast/spec/read_fast/tt/run.sp
