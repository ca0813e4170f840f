* 16 pixel coupling capacitors on the heavy ramp line, each through its ramp switch
rswitch0 out plate0 5k
xcouple0 plate0 0 cap_cmim w=6u l=6u
rswitch1 out plate1 5k
xcouple1 plate1 0 cap_cmim w=6u l=6u
rswitch2 out plate2 5k
xcouple2 plate2 0 cap_cmim w=6u l=6u
rswitch3 out plate3 5k
xcouple3 plate3 0 cap_cmim w=6u l=6u
rswitch4 out plate4 5k
xcouple4 plate4 0 cap_cmim w=6u l=6u
rswitch5 out plate5 5k
xcouple5 plate5 0 cap_cmim w=6u l=6u
rswitch6 out plate6 5k
xcouple6 plate6 0 cap_cmim w=6u l=6u
rswitch7 out plate7 5k
xcouple7 plate7 0 cap_cmim w=6u l=6u
rswitch8 out plate8 5k
xcouple8 plate8 0 cap_cmim w=6u l=6u
rswitch9 out plate9 5k
xcouple9 plate9 0 cap_cmim w=6u l=6u
rswitch10 out plate10 5k
xcouple10 plate10 0 cap_cmim w=6u l=6u
rswitch11 out plate11 5k
xcouple11 plate11 0 cap_cmim w=6u l=6u
rswitch12 out plate12 5k
xcouple12 plate12 0 cap_cmim w=6u l=6u
rswitch13 out plate13 5k
xcouple13 plate13 0 cap_cmim w=6u l=6u
rswitch14 out plate14 5k
xcouple14 plate14 0 cap_cmim w=6u l=6u
rswitch15 out plate15 5k
xcouple15 plate15 0 cap_cmim w=6u l=6u
