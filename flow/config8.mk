# Sagvane select logic with eight channels, stock flow on ihp-sg13g2

SELECT_CHANNELS = 8
export DESIGN_NICKNAME = select8

include $(dir $(lastword $(MAKEFILE_LIST)))config.mk
