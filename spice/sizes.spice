* temporary during block work; make size replaces this file
.include draft_core.spice
.include draft_limiter.spice
.include draft_comparator.spice
.include draft_bias.spice
