* antsix: every cell of the macro, for decks
.include ../build/xschem/antsix_biquad.spice
.include antsix_capbank.spice
.include antsix_follower.spice
.include antsix_outbuf.spice
.include antsix_iref.spice
.include antsix_bias.spice
.include antsix_loads.spice
.include antsix_section_195.spice
.include antsix_section_262.spice
.include antsix_section_370.spice
.include antsix_filter.spice
