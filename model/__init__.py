"""belfry-synth's phase-domain loop model.

    logic.py   bit-true copies of the ckdiv domain's modules (rtl/*.sv) and the architecture's
               rules that the earlier top (top.Top) still runs
    ckref.py   bit-true copies of regs, seq and band_search, and belfry_logic's parameters read
               from the RTL source
    cycles.py  belfry_logic's ckdiv domain (LogicTop), for the loop bench's ten cycles
    top.py     BelfryLogic, the model's belfry_logic: both clock domains wired as the RTL wires
               them; Top, the earlier top of the tracking runs
    blocks.py  the analog blocks from the figures the model bench measured at one corner
    loop.py    the event-driven loop: one function an event (ref_d edge, ckref fall, ckdiv rise
               and fall); the DCO's phase integrated exactly between events
    noise.py   the linearised loop and the noise budget: phase noise by source, jitter, sigma at
               the detector (self-consistent), the gains that give a bandwidth
    hop.py     the band search and the hop (1 us window frequency error, DR-01), on BelfryLogic
               with the band counter in the loop (the hop rows) and by the earlier rules
    spur.py    the fractional spur sweep over channels 11..26
    deck.py    the loop deck's own scenario, noise off, for the loop bench's step comparison

Conventions (architecture section 1): s = +1 when ckdiv's rising edge comes before ref_d's (DCO
fast); a higher c or f code adds capacitance and lowers the frequency; s = +1 raises the fine word.
Times in seconds, frequencies in Hz, unless a name says otherwise.
"""
