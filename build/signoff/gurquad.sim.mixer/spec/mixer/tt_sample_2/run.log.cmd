cd /work/main/build/signoff/gurquad.sim.mixer/spec/mixer/tt_sample_2 && stdbuf -oL ngspice -b /work/main/build/signoff/gurquad.sim.mixer/spec/mixer/tt_sample_2/run.sp
