# Temperature change undone by reset

The oscillator bench changes temperature inside the deck for the band hold
check. An `option temp=-40` placed before `reset` had no effect, because
`reset` restores the temperature of the deck's `.temp` card, which signoff
writes. Every tuning point ran at the corner's temperature.

Fix: the bench issues `option temp` after `reset` and before `tran`, and
relies on the next `reset` to restore the corner's temperature.
