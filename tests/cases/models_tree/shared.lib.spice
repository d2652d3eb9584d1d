.lib base
.include 'device/base.spice'
.endl base

.lib unused
.include device/unused.spice
.endl unused
