cd /work/main/build/signoff/glacol.sim.write/spec/write/tt && stdbuf -oL ngspice -b /work/main/build/signoff/glacol.sim.write/spec/write/tt/run.sp
