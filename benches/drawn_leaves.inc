* The drawn leaves of the signal path, from their extraction (make netlists), for the decks of
* a drawn block's own configuration, where signoff gives only that block. The cells with many
* fingers come with each device's fingers joined, as the whole circuit's rows simulate them.
.include build/merged/bootswitch.spice
.include build/merged/passgate.spice
.include build/merged/ota.spice
.include build/extracted/sampcap.spice
.include build/extracted/cmfb.spice
