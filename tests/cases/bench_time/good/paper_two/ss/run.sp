* run of paper_two at ss
