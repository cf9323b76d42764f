* vtoi
