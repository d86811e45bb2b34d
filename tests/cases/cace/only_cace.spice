.temp CACE{temperature}
