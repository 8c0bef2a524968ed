../.spiceinit