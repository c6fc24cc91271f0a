cd /work/main/build/dev_sat/spec/sat/tt && stdbuf -oL ngspice -b /work/main/build/dev_sat/spec/sat/tt/run.sp
