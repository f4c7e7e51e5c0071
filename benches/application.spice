* APPLICATION NETWORK
* External 10 nF capacitor with its ESR and ESL, for the rail and the output.
.subckt storage_cap top bottom
resr top esl 0.1
lesl esl plate 0.5n
cstore plate bottom 10n
.ends storage_cap

* External 1 uF storage capacitor for burst operation, a ceramic part with its ESR and ESL.
.subckt burst_storage top bottom
resr top esl 0.1
lesl esl plate 0.5n
cstore plate bottom 1u
.ends burst_storage
