Datasheet

no marker
