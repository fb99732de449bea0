* antsix_section_370: capacitance that the extraction gives each well, in F
.param antsix_section_370_ep_vdd=2.33807e-14
.param antsix_section_370_en_vdd=2.2e-14
