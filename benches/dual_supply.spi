* ILLA dual supply feed

* bond wire and pad from the deck's source at node sup
rsup sup bond 1
lsup bond vdd 1n
