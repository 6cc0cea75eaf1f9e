* a kit stub without compiled models
