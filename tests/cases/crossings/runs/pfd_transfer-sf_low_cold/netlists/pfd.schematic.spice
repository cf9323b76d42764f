* pfd
