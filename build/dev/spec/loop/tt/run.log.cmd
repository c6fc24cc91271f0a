cd /work/main/build/dev/spec/loop/tt && stdbuf -oL ngspice -b /work/main/build/dev/spec/loop/tt/run.sp
