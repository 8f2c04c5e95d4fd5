* tap program of the three-tap doublet: taps 1 to 3 positive, positive, negative
VEN_ON en_on 0 {vdd}
VEN_OFF en_off 0 0
REN1 en_on en1 1k
REN2 en_on en2 1k
REN3 en_on en3 1k
REN4 en_off en4 1k
REN5 en_off en5 1k
REN6 en_off en6 1k
REN7 en_off en7 1k
REN8 en_off en8 1k
REN9 en_off en9 1k
REN10 en_off en10 1k
RPOL1 en_on pol1 1k
RPOL2 en_on pol2 1k
RPOL3 en_off pol3 1k
RPOL4 en_on pol4 1k
RPOL5 en_on pol5 1k
RPOL6 en_on pol6 1k
RPOL7 en_on pol7 1k
RPOL8 en_on pol8 1k
RPOL9 en_on pol9 1k
RPOL10 en_on pol10 1k
