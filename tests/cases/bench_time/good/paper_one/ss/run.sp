* run of paper_one at ss
