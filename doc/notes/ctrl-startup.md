# Copier start-up and latch states

Left alone, the replica has a stable state with the feed transistor off and RP equal to RN, because the feed amplifier then sees equal inputs. A start-up sense referred to RN removed that state but clamped the feed gate near RN at ss, -40 C, where the feed transistor needs its gate below RN. The reference device of the feed amplifier is now twice as wide as its sense device, so that equal inputs turn the feed on, and a 30 nA pull-down holds the feed gate low while the amplifier inputs are below their range. Above their range the amplifier itself turns the feed off. Supply ramps of 10 us and 100 us start the cell at tt, 27 C, ss, -40 C and ff, 85 C.
