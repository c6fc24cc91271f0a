cd /work/main/build/dev/spec/kick/tt && stdbuf -oL ngspice -b /work/main/build/dev/spec/kick/tt/run.sp
