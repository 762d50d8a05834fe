"""belfry-synth's phase-domain loop model.

    logic.py   bit-true copy of the loop's logic (rtl/*.sv) and the architecture's rules for the
               modules not in rtl/ yet (gear, lock_det, lms_dtc, band_search, seq)
    blocks.py  the analog blocks from the figures the model bench measured at one corner
    loop.py    the event-driven loop: one function an event (ref_d edge, ckref fall, ckdiv rise
               and fall); the DCO's phase integrated exactly between events
    noise.py   the linearised loop and the noise budget: phase noise by source, jitter, sigma at
               the detector (self-consistent), the gains that give a bandwidth
    hop.py     the band search and the hop (1 us window frequency error, DR-01)
    spur.py    the fractional spur sweep over channels 11..26
    deck.py    the loop deck's own scenario, noise off, for the loop bench's step comparison

Conventions (architecture section 1): s = +1 when ckdiv's rising edge comes before ref_d's (DCO
fast); a higher c or f code adds capacitance and lowers the frequency; s = +1 raises the fine word.
Times in seconds, frequencies in Hz, unless a name says otherwise.
"""
