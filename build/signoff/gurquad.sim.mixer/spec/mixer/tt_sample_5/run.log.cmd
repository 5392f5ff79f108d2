cd /work/main/build/signoff/gurquad.sim.mixer/spec/mixer/tt_sample_5 && stdbuf -oL ngspice -b /work/main/build/signoff/gurquad.sim.mixer/spec/mixer/tt_sample_5/run.sp
