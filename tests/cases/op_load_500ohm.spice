* a further 500 ohm across the tank, on the core and on its driven copy
rload OUTP OUTN 500
rloadcopy CP CN 500
