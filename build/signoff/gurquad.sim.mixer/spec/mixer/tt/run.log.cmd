cd /work/main/build/signoff/gurquad.sim.mixer/spec/mixer/tt && stdbuf -oL ngspice -b /work/main/build/signoff/gurquad.sim.mixer/spec/mixer/tt/run.sp
