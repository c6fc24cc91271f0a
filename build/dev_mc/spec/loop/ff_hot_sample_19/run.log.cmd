cd /work/main/build/dev_mc/spec/loop/ff_hot_sample_19 && stdbuf -oL ngspice -b /work/main/build/dev_mc/spec/loop/ff_hot_sample_19/run.sp
