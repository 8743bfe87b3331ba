"""ibazo: event-pixel front end on SKY130, measurement and model code."""
