cd /work/main/build/signoff/gurquad.sim.mixer/spec/mixer/tt_sample_4 && stdbuf -oL ngspice -b /work/main/build/signoff/gurquad.sim.mixer/spec/mixer/tt_sample_4/run.sp
